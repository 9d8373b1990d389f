// ---------------------------------------------------------------------------
// sunlift_tb.sv  bench of the Sunlift model: clock, pd, load, trace
// ---------------------------------------------------------------------------
// Plusargs (SI units): vin, period, duty, enable (pd falls; negative: pd low
// from the start), load, load_period and load_on (a burst: load on for
// load_on of every load_period; load_period 0: always on), stop, trace,
// trace_dt and trace_dv (a row at least every trace_dt and whenever vout
// moved trace_dv). The edges sit where the transistor benches put the middle
// of their 5 ns ramps. The load folds to 0 near 0 V as the transistor
// benches' does.
`timescale 1ns / 1ps

module sunlift_tb;

  localparam real NANOSECOND = 1e-9;

  real vin, vref, iload, vout, charge_in;
  logic clk, pd;

  real period, duty, enable, load, load_period, load_on, stop, trace_dt, trace_dv;
  real edge_mid, load_fold, vref_level, energy_load, written_v, written_t, step;
  string trace;
  int handle;
  bit configured;

  sunlift dut (
      .vin(vin),
      .vref(vref),
      .clk(clk),
      .pd(pd),
      .iload(iload),
      .vout(vout),
      .charge_in(charge_in)
  );

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "sunlift_tb: no +%s=", name);
    return value;
  endfunction

  function automatic real now_s();
    return $realtime * NANOSECOND;
  endfunction

  initial begin
    vin = required("vin");
    vref_level = required("vref");
    period = required("period");
    duty = required("duty");
    enable = required("enable");
    load = required("load");
    load_period = required("load_period");
    load_on = required("load_on");
    stop = required("stop");
    trace_dt = required("trace_dt");
    trace_dv = required("trace_dv");
    edge_mid = required("edge_mid");
    load_fold = required("load_fold");
    step = required("step");
    if (!$value$plusargs("trace=%s", trace)) $fatal(1, "sunlift_tb: no +trace=");
    handle = $fopen(trace, "w");
    if (handle == 0) $fatal(1, "sunlift_tb: cannot write %s", trace);
    $fdisplay(handle, "time v(vout) v(vin) v(pd) q(vin) e(load) i(load)");
    vref = vref_level;
    iload = 0.0;
    energy_load = 0.0;
    written_v = -1.0;
    written_t = -1.0;
    clk = 1'b0;
    pd = (enable >= 0.0);
    configured = 1'b1;
  end

  // clock: edges at edge_mid and edge_mid + duty period in every period
  initial begin : clock
    wait (configured && dut.ready);
    #(edge_mid / NANOSECOND);
    forever begin
      clk = 1'b1;
      #(duty * period / NANOSECOND);
      clk = 1'b0;
      #((1.0 - duty) * period / NANOSECOND);
    end
  end

  // power-down pin
  initial begin : power_down
    wait (configured && dut.ready);
    if (enable >= 0.0) begin
      #((enable + edge_mid) / NANOSECOND);
      pd = 1'b0;
    end
  end

  // load, its energy and the trace
  function automatic bit load_is_on(input real t);
    if (load_period <= 0.0) return 1'b1;
    return (t - load_period * $floor(t / load_period)) < load_on;
  endfunction

  task automatic write_row();
    $fdisplay(handle, "%.12e %.9e %.6e %.6e %.9e %.9e %.6e", now_s(), vout, vin, pd ? vin : 0.0,
              charge_in, energy_load, iload);
    written_v = vout;
    written_t = now_s();
  endtask

  initial begin : load_and_trace
    real fold;
    wait (configured && dut.ready);
    forever begin
      fold = (load_is_on(now_s()) ? load : 0.0) * $tanh(vout / load_fold);
      if (fold != iload || (vout - written_v >= trace_dv || written_v - vout >= trace_dv) || now_s() - written_t >= trace_dt) begin
        iload = fold;
        write_row();
      end
      if (now_s() >= stop) begin
        write_row();
        $fclose(handle);
        $display("sunlift_tb: toggles = %0d decisions = %0d", dut.toggles, dut.decisions);
        $finish;
      end
      energy_load = energy_load + vout * iload * step;
      #(step / NANOSECOND);
    end
  end

endmodule
