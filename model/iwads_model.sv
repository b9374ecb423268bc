// Real-number model of the IWADS output stage, coil, output capacitor and load.
// The coil current and the output voltage are integrated every time step. Between the
// switches' on-phases the switch node moves by the coil current into its own charge, each
// main gate ramps at the slew that its driver gives and is pushed by its cascode node, and
// each latch fires from the switch node's crossing of its trip point (MF a fixed delay after
// NDR falls, MS slowly once the high side is armed). Every parameter comes from a block deck
// of the same corner, read from the file named by +params.

`timescale 1ps / 1fs
`default_nettype none

module iwads_model (
    input  wire logic pwm,
    input  wire logic en,
    input  real       rload,
    output real       vx,
    output real       vout,
    output real       il,
    output real       pdr,
    output real       ndr,
    output real       pfb,
    output real       nfb,
    output real       i_hs,
    output real       i_ls,
    output logic      xc_flag,
    output logic      dio_flag
);

  // bench parts around the stage
  localparam real Inductance = 40e-9;
  localparam real CoilResistance = 2.5;
  localparam real OutputCap = 2e-9;
  localparam real OutputEsr = 10e-3;

  localparam real Never = 1.0;
  localparam int MaxPoints = 400;
  localparam real FineStep = 1e-12;
  localparam real CoarseStep = 50e-12;
  localparam real EventTime = 300e-12;
  localparam real FlagHold = 300e-12;
  localparam real OverlapCurrent = 5e-3;
  localparam real DiodeLevel = -0.3;

  // characterised at the corner
  real vb, vssp, vddn;
  real d_hs_release, s_pdr_rise, d_hs_arm, d_mf, d_m6, s_pdr_fall, v_trip_hs, s_ms, k_miller;
  real d_ls_release, s_ndr_fall, d_ls_arm, d_ls_latch, s_ndr_rise, v_trip_ls;

  // tables, x ascending
  localparam int GHs = 0, GLs = 1, DiodeLow = 2, DiodeHigh = 3, QFall = 4, QRise = 5, Pfb = 6, Nfb = 7;
  localparam int Tables = 8;

  int  table_count[Tables];
  real table_x[Tables][MaxPoints];
  real table_y[Tables][MaxPoints];

  // Each curve is resampled onto a uniform grid once loaded, so that a lookup costs one index.
  localparam int Grid = 512;

  real grid_start[Tables];
  real grid_pitch[Tables];
  real grid_y[Tables][Grid];

  function automatic real raw_lookup(input int curve, input real x);
    int k;
    if (x <= table_x[curve][0]) return table_y[curve][0];
    k = 0;
    while (k < table_count[curve] - 2 && table_x[curve][k+1] < x) k++;
    if (x >= table_x[curve][k+1]) return table_y[curve][k+1];
    return table_y[curve][k] + (table_y[curve][k+1] - table_y[curve][k]) * (x - table_x[curve][k])
         / (table_x[curve][k+1] - table_x[curve][k]);
  endfunction

  task automatic resample(input int curve);
    grid_start[curve] = table_x[curve][0];
    grid_pitch[curve] = (table_x[curve][table_count[curve]-1] - grid_start[curve]) / (Grid - 1);
    for (int k = 0; k < Grid; k++) grid_y[curve][k] = raw_lookup(curve, grid_start[curve] + k * grid_pitch[curve]);
  endtask

  // Charge and diode curves go on along their end segments past the decks' range, so that the
  // node keeps its capacitance and a diode its conductance where VX overshoots. The conductance
  // and cascode curves hold their end values.
  function automatic logic extrapolated(input int curve);
    return curve == QFall || curve == QRise || curve == DiodeLow || curve == DiodeHigh;
  endfunction

  function automatic int segment(input int curve, input real position);
    if (position < 0.0) return 0;
    if (position >= Grid - 1) return Grid - 2;
    return $rtoi(position);
  endfunction

  function automatic real lookup(input int curve, input real x);
    real position;
    int  k;
    position = (x - grid_start[curve]) / grid_pitch[curve];
    if (!extrapolated(curve) && position <= 0.0) return grid_y[curve][0];
    if (!extrapolated(curve) && position >= Grid - 1) return grid_y[curve][Grid-1];
    k = segment(curve, position);
    return grid_y[curve][k] + (position - k) * (grid_y[curve][k+1] - grid_y[curve][k]);
  endfunction

  function automatic real slope(input int curve, input real x);
    real position;
    position = (x - grid_start[curve]) / grid_pitch[curve];
    if (!extrapolated(curve) && (position <= 0.0 || position >= Grid - 1)) return 0.0;
    return (grid_y[curve][segment(curve, position)+1] - grid_y[curve][segment(curve, position)]) / grid_pitch[curve];
  endfunction

  // parameter file: one "name value" or "name x y" (curve point) a line
  task automatic load(input string path);
    int file, fields;
    logic [8*16-1:0] name;
    real a, b;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "iwads_model: cannot open %s", path);
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0) break;
      fields = $sscanf(line, "%s %f %f", name, a, b);
      if (fields < 2) continue;
      case (name)
        "vb":           vb = a;
        "d_hs_release": d_hs_release = a;
        "s_pdr_rise":   s_pdr_rise = a;
        "d_hs_arm":     d_hs_arm = a;
        "d_mf":         d_mf = a;
        "d_m6":         d_m6 = a;
        "s_pdr_fall":   s_pdr_fall = a;
        "v_trip_hs":    v_trip_hs = a;
        "s_ms":         s_ms = a;
        "k_miller":     k_miller = a;
        "d_ls_release": d_ls_release = a;
        "s_ndr_fall":   s_ndr_fall = a;
        "d_ls_arm":     d_ls_arm = a;
        "d_ls_latch":   d_ls_latch = a;
        "s_ndr_rise":   s_ndr_rise = a;
        "v_trip_ls":    v_trip_ls = a;
        "g_hs":         add(GHs, a, b);
        "g_ls":         add(GLs, a, b);
        "diode_low":    add(DiodeLow, a, b);
        "diode_high":   add(DiodeHigh, a, b);
        "q_fall":       add(QFall, a, b);
        "q_rise":       add(QRise, a, b);
        "pfb":          add(Pfb, a, b);
        "nfb":          add(Nfb, a, b);
        default: $fatal(1, "iwads_model: unknown parameter %s in %s", name, path);
      endcase
    end
    $fclose(file);
    if (vb <= 0.0 || s_pdr_rise <= 0.0 || s_pdr_fall <= 0.0 || s_ndr_rise <= 0.0 || s_ndr_fall <= 0.0)
      $fatal(1, "iwads_model: %s lacks a supply or a gate slew", path);
    if (table_count[GHs] < 2 || table_count[GLs] < 2 || table_count[QFall] < 2 || table_count[QRise] < 2 ||
        table_count[DiodeLow] < 2 || table_count[DiodeHigh] < 2 || table_count[Pfb] < 2 || table_count[Nfb] < 2)
      $fatal(1, "iwads_model: %s lacks a curve", path);
    for (int curve = 0; curve < Tables; curve++) resample(curve);
    vssp = vb / 2.0 + 0.1;
    vddn = vb / 2.0 - 0.1;
  endtask

  task automatic add(input int curve, input real x, input real y);
    int count;
    count = table_count[curve];
    if (count == MaxPoints) $fatal(1, "iwads_model: curve longer than %0d points", MaxPoints);
    if (count > 0 && x <= table_x[curve][count-1]) $fatal(1, "iwads_model: curve not ascending at %g", x);
    table_x[curve][count] = x;
    table_y[curve][count] = y;
    table_count[curve] = count + 1;
  endtask

  // gate drive: +1 towards off for PDR and on for NDR, -1 the other way, 0 held
  int  pdr_drive, ndr_drive;
  logic hs_armed, ls_armed, hs_fired, ls_fired;
  real hs_release_at, hs_arm_at, hs_fire_at;
  real ls_release_at, ls_arm_at, ls_fire_at;
  logic cmd_hs, cmd_ls, command_edge;
  real now;

  // commands: EN reaches the stage only between high phases (the input stage's EN latch), and
  // with EN low the low side stays armed
  logic es = 1'b0;

  always @(pwm or en) begin
    now = $realtime * 1e-12;
    if (!pwm) es = en;
    if (cmd_hs && !(pwm && es)) begin
      hs_release_at = now + d_hs_release;
      hs_arm_at = Never;
    end
    if (!cmd_hs && (pwm && es)) hs_arm_at = now + d_hs_arm;
    if (cmd_ls && (pwm && es)) begin
      ls_release_at = now + d_ls_release;
      ls_arm_at = Never;
      ls_armed = 1'b0;
      ls_fire_at = Never;
    end
    if (!cmd_ls && !(pwm && es)) ls_arm_at = now + d_ls_arm;
    cmd_hs = pwm && es;
    cmd_ls = !(pwm && es);
    command_edge = 1;
  end

  real c_node, q_slope, g_hs, g_ls, i_low, g_low, i_high, g_high;
  real vx_new, pfb_old, ndr_old, step, vc, vx_last_move, next_event, last;
  real overlap_since, diode_since, xc_until, dio_until;
  string params;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "iwads_model: no +params file");
    load(params);
    vc = 0.0; il = 0.0; vx = 0.0; vout = 0.0;
    void'($value$plusargs("vout0=%f", vc));
    void'($value$plusargs("il0=%f", il));
    vx = vc;
    pdr = vb; ndr = 0.0;
    pdr_drive = 0; ndr_drive = 0;
    hs_armed = 0; ls_armed = 0; hs_fired = 0; ls_fired = 0;
    hs_release_at = Never; hs_arm_at = Never; hs_fire_at = Never;
    ls_release_at = Never; ls_arm_at = Never; ls_fire_at = Never;
    cmd_hs = 0; cmd_ls = 0;
    vx_last_move = -1.0;
    overlap_since = Never; diode_since = Never; xc_until = 0.0; dio_until = 0.0;
    xc_flag = 0; dio_flag = 0;
    pfb = lookup(Pfb, vx);
    nfb = lookup(Nfb, vx);
    step = FineStep;

    last = 0.0;
    forever begin
      // A command edge ends a coarse step early, so that the drivers act on time.
      command_edge = 0;
      repeat ($rtoi(step * 1e12 + 0.5)) if (!command_edge) #1;
      now = $realtime * 1e-12;
      step = now - last;
      last = now;

      // scheduled driver actions
      if (now >= hs_release_at) begin
        hs_release_at = Never; hs_armed = 0; hs_fired = 0; hs_fire_at = Never; pdr_drive = 1;
      end
      if (now >= hs_arm_at) begin
        hs_arm_at = Never; hs_armed = 1; hs_fired = 0;
      end
      if (now >= hs_fire_at) begin
        hs_fire_at = Never; pdr_drive = -1;
      end
      if (now >= ls_release_at) begin
        ls_release_at = Never; ls_fired = 0; ndr_drive = -1;
      end
      if (now >= ls_arm_at) begin
        ls_arm_at = Never; ls_armed = 1; ls_fired = 0;
      end
      if (now >= ls_fire_at) begin
        ls_fire_at = Never; ndr_drive = 1;
      end

      // latch triggers: low side from VX, high side from VX (M6) or NDR's fall (MF)
      if (ls_armed && !ls_fired && vx <= v_trip_ls) begin
        ls_fired = 1; ls_fire_at = now + d_ls_latch;
      end
      if (hs_armed && !hs_fired && vx >= v_trip_hs) begin
        hs_fired = 1; hs_fire_at = now + d_m6;
      end
      if (hs_armed && ndr_old > vddn / 2.0 && ndr <= vddn / 2.0) begin
        if (!hs_fired || now + d_mf < hs_fire_at) hs_fire_at = now + d_mf;
        hs_fired = 1;
      end
      ndr_old = ndr;

      // switch node: its charge against voltage, the coil current, both channels and both diodes
      g_hs = lookup(GHs, pdr);
      g_ls = lookup(GLs, ndr);
      q_slope = (vx_last_move < 0.0) ? slope(QFall, vx) : slope(QRise, vx);
      c_node = (q_slope > 0.1e-12) ? q_slope : 0.1e-12;
      i_low = lookup(DiodeLow, vx);
      g_low = slope(DiodeLow, vx);
      i_high = lookup(DiodeHigh, vx - vb);
      g_high = slope(DiodeHigh, vx - vb);
      vx_new = (c_node / step * vx - il + g_hs * vb + i_low - g_low * vx - i_high + g_high * vx)
             / (c_node / step + g_hs + g_ls - g_low + g_high);
      if (vx_new != vx) vx_last_move = vx_new - vx;
      vx = vx_new;
      i_hs = g_hs * (vb - vx);
      i_ls = g_ls * vx;

      // cascode nodes follow VX, and PFB pushes a free PDR through M1's gate-drain charge
      pfb_old = pfb;
      pfb = lookup(Pfb, vx);
      nfb = lookup(Nfb, vx);

      // main gates
      case (pdr_drive)
        1:  pdr = pdr + s_pdr_rise * step;
        -1: pdr = pdr - s_pdr_fall * step;
        default: if (hs_armed) pdr = pdr - s_ms * step;
      endcase
      if (hs_armed) pdr = pdr + k_miller * (pfb - pfb_old);
      if (pdr_drive == 1 && pdr >= vb) begin pdr = vb; pdr_drive = 0; end
      if (pdr <= vssp) begin pdr = vssp; pdr_drive = 0; hs_armed = 0; end
      case (ndr_drive)
        1:  ndr = ndr + s_ndr_rise * step;
        -1: ndr = ndr - s_ndr_fall * step;
        default: ;
      endcase
      if (ndr >= vddn) begin ndr = vddn; ndr_drive = 0; ls_armed = 0; end
      if (ndr <= 0.0) begin ndr = 0.0; ndr_drive = 0; end

      // coil, output capacitor with its ESR, load
      vout = (vc + OutputEsr * il) / (1.0 + OutputEsr / rload);
      il = il + step * (vx - il * CoilResistance - vout) / Inductance;
      vc = vc + step * (il - vout / rload) / OutputCap;

      // ideal detectors: flag 300 ps into an event, held at least 300 ps
      if (i_hs > OverlapCurrent && i_ls > OverlapCurrent) begin
        if (overlap_since == Never) overlap_since = now;
        if (now - overlap_since >= EventTime) begin xc_flag = 1; xc_until = now + FlagHold; end
      end else overlap_since = Never;
      if (xc_flag && overlap_since == Never && now >= xc_until) xc_flag = 0;
      if (vx < DiodeLevel) begin
        if (diode_since == Never) diode_since = now;
        if (now - diode_since >= EventTime) begin dio_flag = 1; dio_until = now + FlagHold; end
      end else diode_since = Never;
      if (dio_flag && diode_since == Never && now >= dio_until) dio_flag = 0;

      // fine steps while a gate moves or both switches are off
      step = (pdr_drive == 0 && ndr_drive == 0 && (pdr <= vssp || ndr >= vddn)) ? CoarseStep : FineStep;
      next_event = hs_release_at;
      if (hs_arm_at < next_event) next_event = hs_arm_at;
      if (hs_fire_at < next_event) next_event = hs_fire_at;
      if (ls_release_at < next_event) next_event = ls_release_at;
      if (ls_arm_at < next_event) next_event = ls_arm_at;
      if (ls_fire_at < next_event) next_event = ls_fire_at;
      if (next_event - now < step) step = (next_event - now > FineStep) ? next_event - now : FineStep;
    end
  end

endmodule

`default_nettype wire
