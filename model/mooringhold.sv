// ==============================================================================
// mooringhold.sv     real-number model of the integrating sample-and-hold
// ==============================================================================

`timescale 1ns / 1ps

module mooringhold_model (
  input  real        inp,
  input  real        inn,
  input  logic [3:0] slot,
  input  logic [3:0] rst_ph,
  output real        outp,
  output real        outn
);

  // Time step of the continuous parts. Window edges fall between steps, and
  // the charge is interpolated to the edge, so the step sets no edge error.
  localparam real STEP = 0.01;
  localparam int  DEPTH = 2048;

  // ----------------------------------------------------------------------------
  // Parameters, from the model bench's block simulations
  // ----------------------------------------------------------------------------

  // transconductor, i = gm_i0 + gm_g1 u + gm_g2 u^2 + gm_g3 u^3 (A, u in V)
  real gm_i0, gm_g1, gm_g2, gm_g3;

  // front-end step response: delay, then a fast and a slow pole (ns)
  real front_delay, front_fast, front_slow, front_slow_share;

  // cells: effective held capacitance (F) and held difference at window start (V)
  real cap [0:3];
  real pedestal [0:3];

  // window edges behind the slot edges (ns)
  real window_open, window_close;

  // reset and hold
  real reset_tau, reset_on, reset_off, droop_rate;

  // mux: out = mux_o0 + mux_o1 h + mux_o2 h^2 + mux_o3 h^3, h = cn - cp
  real mux_o0, mux_o1, mux_o2, mux_o3, mux_tau, select_delay, out_cm;

  // ----------------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------------

  real value [0:3];
  int  shown;

  real held [0:3];
  real charge_open [0:3];
  bit  open [0:3];
  bit  resetting [0:3];
  real history [0:DEPTH-1];
  int  head;
  real fast, slow, current, charge, charge_time;
  real out_diff;

  // ----------------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------------

  localparam int COUNT = 29;

  string names [0:COUNT-1] = '{
    "gm_i0", "gm_g1", "gm_g2", "gm_g3",
    "front_delay_ns", "front_fast_ns", "front_slow_ns", "front_slow_share",
    "cap0_f", "cap1_f", "cap2_f", "cap3_f",
    "pedestal0_v", "pedestal1_v", "pedestal2_v", "pedestal3_v",
    "window_open_ns", "window_close_ns", "reset_tau_ns", "reset_on_ns",
    "reset_off_ns", "droop_per_ns", "mux_o0", "mux_o1",
    "mux_o2", "mux_o3", "mux_tau_ns", "select_delay_ns",
    "out_cm_v"
  };

  bit seen [0:COUNT-1];

  task automatic take(input string name, input real number);
    int index;
    index = -1;
    for (int n = 0; n < COUNT; n++)
      if (names[n] == name)
        index = n;
    if (index < 0)
      $fatal(1, "model: unknown parameter %s", name);
    if (seen[index])
      $fatal(1, "model: parameter %s given twice", name);
    seen[index] = 1;
    case (index)
       0: gm_i0 = number;
       1: gm_g1 = number;
       2: gm_g2 = number;
       3: gm_g3 = number;
       4: front_delay = number;
       5: front_fast = number;
       6: front_slow = number;
       7: front_slow_share = number;
       8: cap[0] = number;
       9: cap[1] = number;
      10: cap[2] = number;
      11: cap[3] = number;
      12: pedestal[0] = number;
      13: pedestal[1] = number;
      14: pedestal[2] = number;
      15: pedestal[3] = number;
      16: window_open = number;
      17: window_close = number;
      18: reset_tau = number;
      19: reset_on = number;
      20: reset_off = number;
      21: droop_rate = number;
      22: mux_o0 = number;
      23: mux_o1 = number;
      24: mux_o2 = number;
      25: mux_o3 = number;
      26: mux_tau = number;
      27: select_delay = number;
      28: out_cm = number;
    endcase
  endtask

  initial begin : read_parameters
    string path, line, name;
    int    handle, count;
    real   number;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "model: no +model_params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "model: can't open %s", path);
    for (int n = 0; n < COUNT; n++)
      seen[n] = 0;
    while (!$feof(handle)) begin
      line = "";
      count = $fgets(line, handle);
      if (count > 0 && line.len() > 1 && line[0] != "#") begin
        if ($sscanf(line, "%s %f", name, number) != 2)
          $fatal(1, "model: can't read '%s' in %s", line, path);
        take(name, number);
      end
    end
    $fclose(handle);
    for (int n = 0; n < COUNT; n++)
      if (!seen[n])
        $fatal(1, "model: %s lacks %s", path, names[n]);
  end

  // ----------------------------------------------------------------------------
  // Start
  // ----------------------------------------------------------------------------

  initial begin
    for (int k = 0; k < 4; k++) begin
      held[k] = 0.0;
      value[k] = 0.0;
      charge_open[k] = 0.0;
      open[k] = 0;
      resetting[k] = 0;
    end
    for (int n = 0; n < DEPTH; n++)
      history[n] = 0.0;
    head = 0;
    fast = 0.0;
    slow = 0.0;
    current = 0.0;
    charge = 0.0;
    charge_time = 0.0;
    out_diff = 0.0;
    shown = -1;
  end

  // ----------------------------------------------------------------------------
  // Transfer functions
  // ----------------------------------------------------------------------------

  function automatic real transconductor(input real u);
    return gm_i0 + gm_g1 * u + gm_g2 * u * u + gm_g3 * u * u * u;
  endfunction

  function automatic real mux(input real h);
    return mux_o0 + mux_o1 * h + mux_o2 * h * h + mux_o3 * h * h * h;
  endfunction

  function automatic real charge_at(input real when);
    return charge + current * (when - charge_time) * 1e-9;
  endfunction

  function automatic real delayed(input real late);
    real steps, share;
    int  whole, first, second;
    steps = late / STEP;
    whole = $rtoi(steps);
    share = steps - whole;
    first = (head - whole + DEPTH) % DEPTH;
    second = (first - 1 + DEPTH) % DEPTH;
    return history[first] * (1.0 - share) + history[second] * share;
  endfunction

  // ----------------------------------------------------------------------------
  // Continuous parts
  // ----------------------------------------------------------------------------

  initial begin : continuous
    real late, last, decay;
    #0;
    forever begin
      #(STEP);

      // front end: delay, then the fast and slow poles
      head = (head + 1) % DEPTH;
      history[head] = inp - inn;
      late = delayed(front_delay);
      fast = fast + (late - fast) * (1.0 - $exp(-STEP / front_fast));
      slow = slow + (late - slow) * (1.0 - $exp(-STEP / front_slow));
      last = current;
      current = transconductor((1.0 - front_slow_share) * fast + front_slow_share * slow);
      charge = charge + 0.5 * (last + current) * STEP * 1e-9;
      charge_time = $realtime;

      // reset and hold
      for (int k = 0; k < 4; k++) begin
        if (resetting[k])
          held[k] = held[k] * $exp(-STEP / reset_tau);
        else if (!open[k])
          held[k] = held[k] * (1.0 - droop_rate * STEP);
        value[k] = mux(open[k] ? (held[k] + (charge_at($realtime) - charge_open[k]) / cap[k]) : held[k]);
      end

      // mux output toward the shown cell
      if (shown >= 0) begin
        decay = $exp(-STEP / mux_tau);
        out_diff = value[shown] + (out_diff - value[shown]) * decay;
      end
      outp = out_cm + 0.5 * out_diff;
      outn = out_cm - 0.5 * out_diff;
    end
  end

  // ----------------------------------------------------------------------------
  // Events of each cell
  // ----------------------------------------------------------------------------

  for (genvar k = 0; k < 4; k++) begin : cells

    // integration in slot k+1
    always @(posedge slot[(k + 1) % 4]) begin
      #(window_open);
      charge_open[k] = charge_at($realtime);
      open[k] = 1;
    end

    always @(negedge slot[(k + 1) % 4]) begin
      #(window_close);
      if (open[k]) begin
        held[k] = held[k] + (charge_at($realtime) - charge_open[k]) / cap[k];
        open[k] = 0;
      end
    end

    // reset in slot k; the pedestal is left at release
    always @(posedge rst_ph[k]) begin
      #(reset_on);
      resetting[k] = 1;
    end

    always @(negedge rst_ph[k]) begin
      #(reset_off);
      if (resetting[k]) begin
        resetting[k] = 0;
        held[k] = held[k] + pedestal[k];
      end
    end

    // select in slot k+2
    always @(posedge slot[(k + 2) % 4]) begin
      #(select_delay);
      shown = k;
    end

    always @(negedge slot[(k + 2) % 4]) begin
      #(select_delay);
      if (shown == k)
        shown = -1;
    end

  end

endmodule
