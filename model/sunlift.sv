// ---------------------------------------------------------------------------
// sunlift.sv  real-number model of the Sunlift macro
// ---------------------------------------------------------------------------
// Every figure comes from the parameter file named by +params=FILE, one
// "name value" pair a line in SI units, as model/fit.py writes it.
`timescale 1ns / 1ps

module sunlift (
    input  real  vin,
    input  real  vref,
    input  logic clk,
    input  logic pd,
    input  real  iload,
    output real  vout,
    output real  charge_in
);

  localparam real NANOSECOND = 1e-9;

  // ---- parameters ----------------------------------------------------------
  real stages;            // pump stages: open output (stages + 1) vin
  real c_decouple;        // F, the output's decoupling
  real step;              // s, integration step between events
  real idle_holds;        // holds in a row that start the idle rate
  real idle_divide;       // edges a decision in the idle rate

  real pump_q0;           // C, charge a toggle at zero headroom
  real pump_c1;           // F, first-order charge against headroom
  real pump_c2;           // F/V, second-order charge against headroom
  real pump_loss_q0;      // C, input charge a toggle beyond (stages + 1) q_out
  real pump_loss_c;       // F, the same, against vout
  real pump_back_out;     // A, from vout while the phases are held
  real pump_back_in;      // A, into vin while the phases are held
  real pump_pd;           // A, from vin in power-down

  real clk_static;        // A, from vin while enabled
  real clk_q_decision;    // C, from vin a decision
  real clk_q_toggle;      // C, from vin a toggle beyond the plate charge
  real clk_pd;            // A, from vin in power-down
  real clk_t_open;        // s, edge to cmp rising
  real clk_t_toggle;      // s, lo to phase toggle (through the gate-phase break)
  real clk_t_start;       // s, edge to phase toggle below pg
  real clk_t_exit;        // s, pd falling to the first edge acted on

  real comp_t_decide;     // s, cmp rising to the result
  real comp_offset;       // V at fb, positive: fb must be higher for hi
  real comp_hi_floor;     // V, least vout at which hi can rise
  real comp_v_pg;         // V, vout at which pg rises
  real comp_pg_hyst;      // V, pg falls this much lower
  real comp_q_vout;       // C, from vout a decision
  real comp_q_vin;        // C, from vin a decision
  real comp_i_off;        // A, from vin with no supply on vout

  real div_ratio;         // fb over vout
  real div_g;             // S, from vout while enabled
  real div_g_pd;          // S, from vout in power-down

  real clamp_g_off;       // S, leakage from vout while enabled
  real clamp_i_on;        // A, discharge of vout in power-down ...
  real clamp_g_on;        // S, ... and its rise with vout

  // ---- parameter file --------------------------------------------------------
  localparam int PARAMETER_COUNT = 35;

  // the parameter's number, or -1 for an unknown name
  task automatic set_parameter(input string name, input real value, output int index);
    if      (name == "stages")         begin stages         = value; index =  0; end
    else if (name == "c_decouple")     begin c_decouple     = value; index =  1; end
    else if (name == "step")           begin step           = value; index =  2; end
    else if (name == "idle_holds")     begin idle_holds     = value; index =  3; end
    else if (name == "idle_divide")    begin idle_divide    = value; index =  4; end
    else if (name == "pump_q0")        begin pump_q0        = value; index =  5; end
    else if (name == "pump_c1")        begin pump_c1        = value; index =  6; end
    else if (name == "pump_c2")        begin pump_c2        = value; index =  7; end
    else if (name == "pump_loss_q0")   begin pump_loss_q0   = value; index =  8; end
    else if (name == "pump_loss_c")    begin pump_loss_c    = value; index =  9; end
    else if (name == "pump_back_out")  begin pump_back_out  = value; index = 10; end
    else if (name == "pump_back_in")   begin pump_back_in   = value; index = 11; end
    else if (name == "pump_pd")        begin pump_pd        = value; index = 12; end
    else if (name == "clk_static")     begin clk_static     = value; index = 13; end
    else if (name == "clk_q_decision") begin clk_q_decision = value; index = 14; end
    else if (name == "clk_q_toggle")   begin clk_q_toggle   = value; index = 15; end
    else if (name == "clk_pd")         begin clk_pd         = value; index = 16; end
    else if (name == "clk_t_open")     begin clk_t_open     = value; index = 17; end
    else if (name == "clk_t_toggle")   begin clk_t_toggle   = value; index = 18; end
    else if (name == "clk_t_start")    begin clk_t_start    = value; index = 19; end
    else if (name == "clk_t_exit")     begin clk_t_exit     = value; index = 20; end
    else if (name == "comp_t_decide")  begin comp_t_decide  = value; index = 21; end
    else if (name == "comp_offset")    begin comp_offset    = value; index = 22; end
    else if (name == "comp_hi_floor")  begin comp_hi_floor  = value; index = 23; end
    else if (name == "comp_q_vout")    begin comp_q_vout    = value; index = 24; end
    else if (name == "comp_q_vin")     begin comp_q_vin     = value; index = 25; end
    else if (name == "comp_i_off")     begin comp_i_off     = value; index = 26; end
    else if (name == "div_ratio")      begin div_ratio      = value; index = 27; end
    else if (name == "div_g")          begin div_g          = value; index = 28; end
    else if (name == "div_g_pd")       begin div_g_pd       = value; index = 29; end
    else if (name == "clamp_g_off")    begin clamp_g_off    = value; index = 30; end
    else if (name == "clamp_i_on")     begin clamp_i_on     = value; index = 31; end
    else if (name == "clamp_g_on")     begin clamp_g_on     = value; index = 32; end
    else if (name == "comp_v_pg")      begin comp_v_pg      = value; index = 33; end
    else if (name == "comp_pg_hyst")   begin comp_pg_hyst   = value; index = 34; end
    else index = -1;
  endtask

  bit ready;

  // "name value" a line; blank lines and lines starting with # are skipped
  initial begin : read_parameters
    string path, line, name;
    real value;
    int handle, index, count;
    bit seen[PARAMETER_COUNT];
    ready = 1'b0;
    count = 0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "sunlift: no +params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "sunlift: cannot open %s", path);
    while ($fgets(line, handle) != 0) begin
      if (line == "\n" || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "sunlift: unreadable line in %s: %s", path, line);
      set_parameter(name, value, index);
      if (index < 0) $fatal(1, "sunlift: unknown parameter %s in %s", name, path);
      if (seen[index]) $fatal(1, "sunlift: %s given twice in %s", name, path);
      seen[index] = 1'b1;
      count = count + 1;
    end
    $fclose(handle);
    if (count != PARAMETER_COUNT)
      $fatal(1, "sunlift: %0d parameters in %s, %0d wanted", count, path, PARAMETER_COUNT);
    if (c_decouple <= 0.0 || step <= 0.0 || idle_divide < 1.0 || stages < 1.0)
      $fatal(1, "sunlift: decoupling, step, idle divide or stages out of range");
    if (comp_pg_hyst < 0.0 || comp_v_pg <= comp_pg_hyst)
      $fatal(1, "sunlift: pg threshold or hysteresis out of range");
    ready = 1'b1;
  end

  // ---- state -------------------------------------------------------------------
  real awake_at;          // s, when edges are acted on again after pd falls
  bit  holding;           // phases held by the last decision
  bit  pg;                // power-good: vout above the comparator's working supply
  bit  pending;           // a decision open
  int  serial;            // the open decision's number
  int  holds;             // holds in a row
  int  idle_edges;        // edges since the idle rate began
  int  toggles;           // phase toggles so far
  int  decisions;         // decisions opened so far

  function automatic real now_s();
    return $realtime * NANOSECOND;
  endfunction

  // ---- pump: one toggle --------------------------------------------------------
  function automatic real toggle_charge_out(input real headroom);
    return pump_q0 + pump_c1 * headroom + pump_c2 * headroom * headroom;
  endfunction

  task automatic toggle_phases();
    real q_out, q_in;
    q_out = toggle_charge_out((stages + 1.0) * vin - vout);
    q_in = (stages + 1.0) * q_out + pump_loss_q0 + pump_loss_c * vout + clk_q_toggle;
    vout = vout + q_out / c_decouple;
    charge_in = charge_in + q_in;
    toggles = toggles + 1;
    holding = 1'b0;
  endtask

  // ---- comparator: one decision ------------------------------------------------
  function automatic bit says_hi();
    return (div_ratio * vout > vref + comp_offset) && (vout > comp_hi_floor);
  endfunction

  task automatic decide(input int number);
    #((clk_t_open + comp_t_decide) / NANOSECOND);
    if (pd || !pending || number != serial) return;
    pending = 1'b0;
    vout = vout - comp_q_vout / c_decouple;
    charge_in = charge_in + comp_q_vin;
    if (says_hi()) begin
      holds = holds + 1;
      holding = 1'b1;
    end else begin
      holds = 0;
      idle_edges = 0;
      #(clk_t_toggle / NANOSECOND);
      if (!pd) toggle_phases();
    end
  endtask

  // ---- pg: vout above the comparator's working supply, with hysteresis -----------
  function automatic bit power_good();
    if (vout > comp_v_pg) pg = 1'b1;
    else if (vout < comp_v_pg - comp_pg_hyst) pg = 1'b0;
    return pg;
  endfunction

  task automatic start_toggle();
    #(clk_t_start / NANOSECOND);
    if (!pd) toggle_phases();
  endtask

  // ---- clkgen: one clk edge, either direction ----------------------------------
  // In the idle rate only every idle_divide-th edge opens a decision.
  function automatic bit skips_edge();
    if (holds < int'(idle_holds)) return 1'b0;
    idle_edges = idle_edges + 1;
    return (idle_edges % int'(idle_divide)) != 0;
  endfunction

  // Below pg every edge toggles the phases and opens no decision. Above it a
  // decision still open at the next edge is closed there as a hold.
  always @(clk) begin : edge_decision
    if (ready && !pd && now_s() >= awake_at) begin
      if (!power_good()) begin
        pending = 1'b0;
        holds = 0;
        idle_edges = 0;
        fork
          start_toggle();
        join_none
      end else begin
        if (pending) begin
          pending = 1'b0;
          holds = holds + 1;
          holding = 1'b1;
        end
        if (!skips_edge()) begin
          pending = 1'b1;
          serial = serial + 1;
          decisions = decisions + 1;
          charge_in = charge_in + clk_q_decision;
          fork
            decide(serial);
          join_none
        end
      end
    end
  end

  // ---- power-down and wake-up ------------------------------------------------
  initial begin : power_down
    forever begin
      @(pd);
      if (pd) begin
        pending = 1'b0;
        holding = 1'b0;
        holds = 0;
        idle_edges = 0;
      end else begin
        awake_at = now_s() + clk_t_exit;
      end
    end
  end

  // ---- load, leakage and static currents between events ----------------------
  initial begin : integrate
    real i_out, i_in, start;
    if (!$value$plusargs("vout0=%f", start)) start = 0.0;
    vout = start;
    charge_in = 0.0;
    awake_at = 0.0;
    holding = 1'b0;
    pg = 1'b0;
    pending = 1'b0;
    serial = 0;
    holds = 0;
    idle_edges = 0;
    toggles = 0;
    decisions = 0;
    wait (ready);
    forever begin
      if (pd) begin
        i_out = iload + (vout > 0.0 ? clamp_i_on : 0.0) + (clamp_g_on + div_g_pd) * vout;
        i_in = clk_pd + pump_pd + comp_i_off;
      end else begin
        i_out = iload + (div_g + clamp_g_off) * vout + (holding ? pump_back_out : 0.0);
        i_in = clk_static - (holding ? pump_back_in : 0.0);
      end
      vout = vout - i_out * step / c_decouple;
      if (vout < 0.0) vout = 0.0;
      charge_in = charge_in + i_in * step;
      #(step / NANOSECOND);
    end
  end

endmodule
