// Real-number model of vicinal-quad at one corner: the delay line, the interpolators and the
// detector as the equations of self-aligned open-loop quadrature, times in ps with P0's rising
// transition at 0. The parameters come from a 'name value' file (plusarg +params=PATH) that
// tools/fit_model.py writes from block simulations; a missing or unreadable one is fatal.
// A testbench calls the functions hierarchically, for example model.answer(3, 5, 1250.0).

`timescale 1ns / 1ps

module vq_model;

  localparam int Taps = 4;
  localparam int Rise = 0;
  localparam int Fall = 1;
  localparam int I = 0;
  localparam int Q = 1;
  localparam int MaxParams = 1024;
  localparam int MaxPoints = 64;

  // elements of the delay line, in chain order
  localparam int Dx1 = 0;  // tunable element DT1: P0 to A
  localparam int Dt = 1;  // fine delay DF1: A to B
  localparam int Dx2 = 2;  // tunable element DT2: B to C
  localparam int DtReplica = 3;  // replica fine delay DF2: C to D

  bit ready = 0;

  // parameter file
  string names[MaxParams];
  real values[MaxParams];
  int count = 0;

  function automatic real get(input string name);
    for (int n = 0; n < count; n++) if (names[n] == name) return values[n];
    $fatal(1, "vq_model: parameter %s missing", name);
    return 0.0;
  endfunction

  task automatic load(input string path);
    int file, status;
    string line, name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "vq_model: cannot open %s", path);
    while (!$feof(file)) begin
      status = $fgets(line, file);
      if (status == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "vq_model: unparsed line: %s", line);
      if (count == MaxParams) $fatal(1, "vq_model: more than %0d parameters", MaxParams);
      names[count] = name;
      values[count] = value;
      count++;
    end
    $fclose(file);
  endtask

  // delay line: per element, transition and tap, delay = code0 + linear c + square c^2
  // + odd (c mod 2), in ps
  localparam int Terms = 4;
  real term[4][2][1:Taps][Terms];

  // input buffer: P0's high time and N0's edges against P0's, each minus T/2
  real p0_duty_shift;
  real n0_skew[2];

  // interpolators: intrinsic delay and E(spacing) on a grid, per interpolator and transition
  real tpi[2][2];
  real e_table[2][2][MaxPoints];
  real e_step;
  int e_points;

  // detector: early fires while D - N0 is below its threshold, late while above its own
  real pd_early_threshold, pd_late_threshold;

  string element_names[4] = '{"dx1", "dt", "dx2", "dtp"};
  string edge_names[2] = '{"rise", "fall"};
  string pi_names[2] = '{"i", "q"};
  string term_names[Terms] = '{"code0", "linear", "square", "odd"};

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "vq_model: no +params=FILE");
    load(path);

    for (int element = 0; element < 4; element++)
      for (int transition = Rise; transition <= Fall; transition++)
        for (int tap = 1; tap <= Taps; tap++)
          for (int t = 0; t < Terms; t++)
            term[element][transition][tap][t] = get($sformatf("%s_%s_tap%0d_%s_ps",
                                                              element_names[element],
                                                              edge_names[transition], tap,
                                                              term_names[t]));

    p0_duty_shift = get("inbuf_p0_duty_shift_ps");
    n0_skew[Rise] = get("inbuf_n0_rise_skew_ps");
    n0_skew[Fall] = get("inbuf_n0_fall_skew_ps");

    e_step = get("e_step_ps");
    e_points = $rtoi(get("e_points"));
    if (e_points < 2 || e_points > MaxPoints) $fatal(1, "vq_model: e_points %0d", e_points);
    for (int which = I; which <= Q; which++)
      for (int transition = Rise; transition <= Fall; transition++) begin
        tpi[which][transition] = get($sformatf("tpi_%s_%s_ps", pi_names[which], edge_names[transition]));
        for (int j = 0; j < e_points; j++)
          e_table[which][transition][j] = get($sformatf("e_%s_%s_%0d_ps", pi_names[which],
                                                  edge_names[transition], j));
      end

    pd_early_threshold = get("pd_early_threshold_ps");
    pd_late_threshold = get("pd_late_threshold_ps");
    ready = 1;
  end

  // delay of one element at a tap and code
  function automatic real delay(input int element, input int transition, input int tap,
                                input int code);
    if (tap < 1 || tap > Taps) $fatal(1, "vq_model: tap %0d", tap);
    if (code < 0 || code > 63) $fatal(1, "vq_model: code %0d", code);
    return term[element][transition][tap][0] + term[element][transition][tap][1] * code
         + term[element][transition][tap][2] * code * code
         + term[element][transition][tap][3] * (code % 2);
  endfunction

  // tap number 1..4 from cal_fsm's one-hot tap[3:0]
  function automatic int tap_number(input logic [3:0] onehot);
    case (onehot)
      4'b0001: return 1;
      4'b0010: return 2;
      4'b0100: return 3;
      4'b1000: return 4;
      default: return 0;
    endcase
  endfunction

  // replica R = Dx1 + Dt + Dx2 + Dt' (rising edges)
  function automatic real replica(input int tap, input int code);
    return delay(Dx1, Rise, tap, code) + delay(Dt, Rise, tap, code)
         + delay(Dx2, Rise, tap, code) + delay(DtReplica, Rise, tap, code);
  endfunction

  // residue r = D - N0, as the detector sees it: within half a period of zero
  function automatic real residue(input int tap, input int code, input real period);
    real r;
    r = replica(tap, code) - (period / 2 + n0_skew[Rise]);
    return r - period * $floor(r / period + 0.5);
  endfunction

  // detector: +1 early (D first, replica short), -1 late, 0 tie
  function automatic int answer(input int tap, input int code, input real period);
    real r;
    bit early, late;
    r = residue(tap, code, period);
    early = r < pd_early_threshold;
    late = r > pd_late_threshold;
    if (early && !late) return 1;
    if (late && !early) return -1;
    return 0;
  endfunction

  // E(spacing): linear on the grid, straight on beyond its end, mirrored for a reversed order
  function automatic real e(input int which, input int transition, input real spacing);
    real s, position;
    int j;
    s = spacing < 0 ? -spacing : spacing;
    position = s / e_step;
    j = $rtoi(position);
    if (j > e_points - 2) j = e_points - 2;
    return e_table[which][transition][j]
         + (position - j) * (e_table[which][transition][j+1] - e_table[which][transition][j]);
  endfunction

  // PI(early, late): the midpoint, the intrinsic delay and E
  function automatic real pi(input int which, input int transition, input real early, input real late);
    return (early + late) / 2 + tpi[which][transition] + e(which, transition, late - early);
  endfunction

  // P0's transition: rising at 0, falling after its high time
  function automatic real p0(input int transition, input real period);
    return transition == Rise ? 0.0 : period / 2 + p0_duty_shift;
  endfunction

  // edges of the chain: A = P0 + Dx1, B = A + Dt, C = B + Dx2, D = C + Dt'
  function automatic real edge_a(input int transition, input int tap, input int code, input real period);
    return p0(transition, period) + delay(Dx1, transition, tap, code);
  endfunction

  function automatic real edge_b(input int transition, input int tap, input int code, input real period);
    return edge_a(transition, tap, code, period) + delay(Dt, transition, tap, code);
  endfunction

  function automatic real edge_c(input int transition, input int tap, input int code, input real period);
    return edge_b(transition, tap, code, period) + delay(Dx2, transition, tap, code);
  endfunction

  function automatic real edge_n0(input int transition, input real period);
    return p0(transition, period) + period / 2 + n0_skew[transition];
  endfunction

  // ck0 = PI(A, B), ck90 = PI(C, N0)
  function automatic real ck0(input int transition, input int tap, input int code, input real period);
    return pi(I, transition, edge_a(transition, tap, code, period), edge_b(transition, tap, code, period));
  endfunction

  function automatic real ck90(input int transition, input int tap, input int code, input real period);
    return pi(Q, transition, edge_c(transition, tap, code, period), edge_n0(transition, period));
  endfunction

  // ck90 - ck0 - T/4 in degrees (positive: Q late)
  function automatic real phase_error(input int tap, input int code, input real period);
    return (ck90(Rise, tap, code, period) - ck0(Rise, tap, code, period) - period / 4)
           / period * 360.0;
  endfunction

  function automatic real high_time(input real rise, input real fall, input real period);
    real high;
    high = fall - rise;
    return high - period * $floor(high / period);
  endfunction

  function automatic real duty_i(input int tap, input int code, input real period);
    return 100.0 * high_time(ck0(Rise, tap, code, period), ck0(Fall, tap, code, period), period)
           / period;
  endfunction

  function automatic real duty_q(input int tap, input int code, input real period);
    return 100.0 * high_time(ck90(Rise, tap, code, period), ck90(Fall, tap, code, period), period)
           / period;
  endfunction

  // the terms of ck90 - ck0 - T/4, in degrees: (Dx2 - Dx1)/2, (N0 - P0 - T/2)/2,
  // E(Dt' - r) - E(Dt) and tpiQ - tpiI; they add up to phase_error
  function automatic real term_elements(input int tap, input int code, input real period);
    return (delay(Dx2, Rise, tap, code) - delay(Dx1, Rise, tap, code)) / 2 / period * 360.0;
  endfunction

  function automatic real term_input(input real period);
    return n0_skew[Rise] / 2 / period * 360.0;
  endfunction

  function automatic real term_e(input int tap, input int code, input real period);
    real spacing_i, spacing_q;
    spacing_i = delay(Dt, Rise, tap, code);
    spacing_q = edge_n0(Rise, period) - edge_c(Rise, tap, code, period);
    return (e(Q, Rise, spacing_q) - e(I, Rise, spacing_i)) / period * 360.0;
  endfunction

  function automatic real term_pi(input real period);
    return (tpi[Q][Rise] - tpi[I][Rise]) / period * 360.0;
  endfunction

  // fine delays at a tap and code, and the mismatch of DF2 against DF1 averaged over both
  // edges. Dt and Dt' each carry the skew of the rails that feed them, which changes sign from
  // the rising to the falling transition, so the average leaves the fine delays' own difference.
  function automatic real fine(input int element, input int transition, input int tap, input int code);
    return delay(element, transition, tap, code);
  endfunction

  function automatic real fine_mismatch(input int tap, input int code);
    return (delay(DtReplica, Rise, tap, code) + delay(DtReplica, Fall, tap, code)
          - delay(Dt, Rise, tap, code) - delay(Dt, Fall, tap, code)) / 2;
  endfunction

endmodule
