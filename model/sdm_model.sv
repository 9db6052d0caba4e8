// Real-number model of the CT sigma-delta modulator: CXX loop filter, NRZ DAC with bypass, quantizer.
// ORDER 2 is sdm (the resonator alone); ORDER 3 is sdm3 (an integrator ahead of it, and the
// overload reset). Verilator builds each order as its own binary (-GORDER=3).
module sdm_model #(parameter int ORDER = 2);

  localparam real PI = 3.14159265358979323846;

  // STATE VECTOR
  // ORDER 2, loop filter g, m, x, o (0 to 3); ORDER 3, g1, o1, g, m, c, o (0 to 5); then the input
  // sine (s, c), the DAC output (d) and the quantizer input node (q)
  localparam int LOOP = ORDER == 3 ? 6 : 4;
  localparam int O = LOOP - 1, S = LOOP, C = LOOP + 1, D = LOOP + 2, Q = LOOP + 3;
  localparam int N = LOOP + 4;

  localparam int TAYLOR_TERMS = 40;
  localparam int CHUNK = 256;  // characters written at once

  // PARAMETERS
  string names2 [15] = '{
    "clock_hz", "f0_hz", "fx_hz", "fz_hz", "gain", "opamp_a0", "opamp_gbw_hz", "input_gain",
    "quantizer_gain", "bypass_weight", "quantizer_tau_s", "comparator_offset_v",
    "comparator_hysteresis_v", "dac_delay_s", "dac_level_v"
  };
  string names3 [22] = '{
    "clock_hz", "integrator_hz", "input_gain", "integrator_leak_hz", "f0_hz", "coupling_gain", "coupling_cross",
    "coupling_pole_hz", "dac_gain", "integrator_a0", "integrator_gbw_hz", "resonator_a0",
    "resonator_gbw_hz", "quantizer_gain", "bypass_weight", "quantizer_tau_s", "comparator_offset_v",
    "comparator_hysteresis_v", "dac_delay_s", "dac_level_v", "overload_run", "overload_clocks"
  };
  real p [string];

  // Loop filter: ORDER 2, v' = A v + b e, v = [g m x o], e = u - d;
  // ORDER 3, v' = A v + bu u + bd d, v = [g1 o1 g m c o]
  real a_loop [LOOP][LOOP];
  real b_loop [LOOP];
  real bu_loop [LOOP];
  real bd_loop [LOOP];

  // Augmented system z' = Mz z and its transitions over the two parts of a clock
  real mz [N][N];
  real phi1 [N][N];
  real phi2 [N][N];

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  // TEXT
  function automatic bit is_space(byte ch);
    return ch == " " || ch == "\t" || ch == "\n" || ch == "\r";
  endfunction

  function automatic void split(input string text, ref string words[$]);
    string word = "";
    words.delete();
    for (int i = 0; i < text.len(); i++) begin
      if (is_space(text.getc(i))) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(text.getc(i))};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  function automatic string strip(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && is_space(text.getc(first))) first++;
    while (last >= first && is_space(text.getc(last))) last--;
    return first > last ? "" : text.substr(first, last);
  endfunction

  function automatic bit is_digit(byte ch);
    return ch >= "0" && ch <= "9";
  endfunction

  // A decimal number: [+-] digits [. digits] [e [+-] digits], finite
  function automatic bit parse_real(string text, output real value);
    int i = 0;
    int digits = 0;
    value = 0.0;
    if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
    while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
    if (i < text.len() && text.getc(i) == ".") begin
      i++;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
      while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    if (i != text.len()) return 0;
    value = text.atoreal();
    return value == value && value - value == 0.0;
  endfunction

  function automatic bit parse_count(string text, output longint value);
    value = 0;
    if (text.len() == 0 || text.len() > 12) return 0;
    for (int i = 0; i < text.len(); i++) begin
      if (!is_digit(text.getc(i))) return 0;
      value = 10 * value + longint'(text.getc(i)) - longint'("0");
    end
    return 1;
  endfunction

  function automatic bit known_name(string name);
    if (ORDER == 3) begin
      foreach (names3[i]) if (names3[i] == name) return 1;
    end else begin
      foreach (names2[i]) if (names2[i] == name) return 1;
    end
    return 0;
  endfunction

  // PARAMETER FILE
  task automatic read_parameters(string path);
    int fd;
    int number = 0;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "%s: no such file", path);
    while ($fgets(line, fd) > 0) begin
      string text = line;
      string name;
      real value;
      int equals = -1;
      number++;
      for (int i = 0; i < text.len(); i++) begin
        if (text.getc(i) == "#") begin
          text = i == 0 ? "" : text.substr(0, i - 1);
          break;
        end
      end
      text = strip(text);
      if (text.len() == 0) continue;
      for (int i = 0; i < text.len(); i++) if (text.getc(i) == "=") begin equals = i; break; end
      if (equals <= 0 || equals == text.len() - 1)
        $fatal(1, "%s:%0d: not a parameter line: '%s'", path, number, text);
      name = strip(text.substr(0, equals - 1));
      if (!known_name(name)) $fatal(1, "%s:%0d: not a parameter line: '%s'", path, number, text);
      if (p.exists(name) != 0) $fatal(1, "%s:%0d: %s given twice", path, number, name);
      if (!parse_real(strip(text.substr(equals + 1, text.len() - 1)), value))
        $fatal(1, "%s:%0d: %s is not a finite number: '%s'", path, number, name, text);
      p[name] = value;
    end
    $fclose(fd);
    if (ORDER == 3) begin
      foreach (names3[i]) if (p.exists(names3[i]) == 0) $fatal(1, "%s: missing %s", path, names3[i]);
    end else begin
      foreach (names2[i]) if (p.exists(names2[i]) == 0) $fatal(1, "%s: missing %s", path, names2[i]);
    end
  endtask

  // Bounds of the third-order circuit (model/loop3_model.py, check)
  task automatic check_parameters3();
    string positive [14] = '{"clock_hz", "integrator_hz", "input_gain", "f0_hz", "coupling_gain",
                             "coupling_cross", "coupling_pole_hz", "dac_gain", "integrator_a0",
                             "integrator_gbw_hz", "resonator_a0", "resonator_gbw_hz", "quantizer_gain",
                             "dac_level_v"};
    foreach (positive[i])
      if (!(p[positive[i]] > 0)) $fatal(1, "%s = %g must be positive", positive[i], p[positive[i]]);
    if (p["quantizer_tau_s"] < 0 || p["comparator_hysteresis_v"] < 0)
      $fatal(1, "quantizer_tau_s and comparator_hysteresis_v must not be negative");
    if (!(p["dac_delay_s"] > 0 && p["dac_delay_s"] < 1.0 / p["clock_hz"]))
      $fatal(1, "dac_delay_s must lie within one clock period");
    if (p["overload_run"] < 0 || p["overload_run"] != $floor(p["overload_run"])
        || p["overload_clocks"] < 0 || p["overload_clocks"] != $floor(p["overload_clocks"]))
      $fatal(1, "overload_run and overload_clocks must be whole numbers, not negative");
    if (p["overload_run"] > 0 && !(p["overload_clocks"] > 0))
      $fatal(1, "an overload reset (overload_run > 0) needs overload_clocks > 0");
  endtask

  // Bounds of a circuit of this kind
  task automatic check_parameters();
    string positive [9] = '{"clock_hz", "f0_hz", "fx_hz", "gain", "opamp_a0", "opamp_gbw_hz",
                            "input_gain", "quantizer_gain", "dac_level_v"};
    if (ORDER == 3) begin
      check_parameters3();
      return;
    end
    foreach (positive[i])
      if (!(p[positive[i]] > 0)) $fatal(1, "%s = %g must be positive", positive[i], p[positive[i]]);
    if (!(p["fz_hz"] > p["fx_hz"])) $fatal(1, "fz_hz must lie above fx_hz (Ri < Rx)");
    if (p["quantizer_tau_s"] < 0 || p["comparator_hysteresis_v"] < 0)
      $fatal(1, "quantizer_tau_s and comparator_hysteresis_v must not be negative");
    if (!(p["dac_delay_s"] > 0 && p["dac_delay_s"] < 1.0 / p["clock_hz"]))
      $fatal(1, "dac_delay_s must lie within one clock period");
  endtask

  // Gauss-Jordan elimination with partial pivoting of the first `size` rows and `width` columns
  function automatic void gauss_jordan(ref real rows [4][12], input int size, input int width);
    for (int col = 0; col < size; col++) begin
      /* verilator lint_off UNUSEDSIGNAL */
      int pivot = col;
      /* verilator lint_on UNUSEDSIGNAL */
      for (int i = col + 1; i < size; i++) if (magnitude(rows[i][col]) > magnitude(rows[pivot][col])) pivot = i;
      for (int j = 0; j < width; j++) begin
        real swap = rows[col][j];
        rows[col][j] = rows[pivot][j];
        rows[pivot][j] = swap;
      end
      for (int i = 0; i < size; i++) begin
        if (i != col) begin
          real factor = rows[i][col] / rows[col][col];
          for (int j = 0; j < width; j++) rows[i][j] -= factor * rows[col][j];
        end
      end
    end
  endfunction

  // LOOP FILTER
  // Differential half-circuit of the CXX resonator, Ri normalised to 1 ohm. Kirchhoff's law at
  // the virtual grounds g, the midpoints m and the Rx-Cx midpoints x:
  //   g:  (e - 2g)/Ri + (m - g)/R2 + Cx (x' - 2g') + Cr (o' - 2g' - m') = 0
  //   m:  (g - m)/R2 + (o - m)/R3 - Cr (g' + m') - Cr (o' + m')          = 0
  //   x:  (-e - x)/Rx - Cx (x' - 2g')                                    = 0
  // and the op-amp of one pole:
  //   o' = -wa (o + A0 g),  wa = 2 pi GBW / A0
  task automatic build_loop_filter();
    real ri, r0, c, r2, r3, cr, rx, cx, a0, wa;
    real opamp_row [4];
    real k [3][3];        // capacitances on [g' m' x']
    real conductance [3][4];
    real h [3];           // input e
    real kc [3];          // output slope o'
    real rows [4][12];    // [K | G + kc opamp_row | h] in the first 3 rows and 9 columns, solved for [g' m' x']

    ri = 1.0;
    r0 = p["gain"] * ri;
    c = 1.0 / (2 * PI * p["f0_hz"] * r0);
    r2 = r0 / 2;
    r3 = r0 / 2;
    cr = 2 * c / $sqrt(3.0);
    rx = ri / (1 - p["fx_hz"] / p["fz_hz"]);
    cx = 1.0 / (2 * PI * p["fx_hz"] * rx);
    a0 = p["opamp_a0"];
    wa = 2 * PI * p["opamp_gbw_hz"] / a0;

    opamp_row = '{-wa * a0, 0.0, 0.0, -wa};

    // K [g' m' x'] = G [g m x o] + h e + kc o'
    k[0] = '{2 * cr + 2 * cx, cr, -cx};
    conductance[0] = '{-2 / ri - 1 / r2, 1 / r2, 0.0, 0.0};
    h[0] = 1 / ri;
    kc[0] = cr;

    k[1] = '{cr, 2 * cr, 0.0};
    conductance[1] = '{1 / r2, -1 / r2 - 1 / r3, 0.0, 1 / r3};
    h[1] = 0.0;
    kc[1] = -cr;

    k[2] = '{-2 * cx, 0.0, cx};
    conductance[2] = '{0.0, 0.0, -1 / rx, 0.0};
    h[2] = -1 / rx;
    kc[2] = 0.0;

    for (int i = 0; i < 3; i++) begin
      for (int j = 0; j < 3; j++) rows[i][j] = k[i][j];
      for (int j = 0; j < 4; j++) rows[i][3 + j] = conductance[i][j] + kc[i] * opamp_row[j];
      rows[i][7] = h[i];
      rows[i][8] = 0.0;
    end

    gauss_jordan(rows, 3, 9);

    for (int i = 0; i < 3; i++) begin
      for (int j = 0; j < 4; j++) a_loop[i][j] = rows[i][3 + j] / rows[i][i];
      b_loop[i] = rows[i][7] / rows[i][i];
    end
    for (int j = 0; j < 4; j++) a_loop[O][j] = opamp_row[j];
    b_loop[O] = 0.0;
  endtask

  // THIRD-ORDER LOOP FILTER
  // The integrator (Rd1 normalised to 1 ohm, Rin1 = Rd1/input_gain, Cint) ahead of the CXX
  // resonator (R0 = R2 + R3 normalised to 1 ohm), as model/loop3_model.py; 1/Rleak = 2 pi
  // integrator_leak_hz Cint, of either sign. Kirchhoff's law at the
  // integrator's virtual grounds g1, the resonator's virtual grounds g, its midpoints m and the
  // Rc'-Cc' midpoints c:
  //   g1:  (u - g1)/Rin1 + (-d - g1)/Rd1 + (o1 - g1)/Rleak + Cint (o1' - g1')             = 0
  //   g:   (-o1 - g)/Rc + Cc' (c' - g') + (-d - g)/Ri2 + (m - g)/R2 + Cr (o' - 2g' - m') = 0
  //   m:   (g - m)/R2 + (o - m)/R3 - Cr (g' + m') - Cr (o' + m')                           = 0
  //   c:   (o1 - c)/Rc' - Cc' (c' - g')                                                    = 0
  // and the two op-amps of one pole each:
  //   o1' = -wa1 (o1 + A01 g1),  o' = -wa (o + A0 g)
  task automatic build_loop_filter3();
    real kin, cint, gleak, c, cr, r2, r3, rc, rcx, ccx, ri2, a01, a0, wa1, wa;
    real opamp1 [6];
    real opamp [6];
    real k [4][4];        // capacitances on [g1' g' m' c']
    real conductance [4][6];
    real h [4][2];        // inputs u, d
    real kc [4][2];       // output slopes o1', o'
    real rows [4][12];    // [K | G + kc opamp rows | h], solved for [g1' g' m' c']
    int node_state [4] = '{0, 2, 3, 4};  // g1, g, m, c in v

    kin = p["input_gain"];
    cint = 1.0 / (2 * PI * p["integrator_hz"]);
    gleak = 2 * PI * p["integrator_leak_hz"] * cint;
    c = 1.0 / (2 * PI * p["f0_hz"]);
    cr = 2 * c / $sqrt(3.0);
    r2 = 0.5;
    r3 = 0.5;
    rc = 1.0 / p["coupling_gain"];
    rcx = rc / p["coupling_cross"];
    ccx = 1.0 / (2 * PI * p["coupling_pole_hz"] * rcx);
    ri2 = 1.0 / p["dac_gain"];
    a01 = p["integrator_a0"];
    a0 = p["resonator_a0"];
    wa1 = 2 * PI * p["integrator_gbw_hz"] / a01;
    wa = 2 * PI * p["resonator_gbw_hz"] / a0;

    // v = [g1 o1 g m c o]
    opamp1 = '{-wa1 * a01, -wa1, 0.0, 0.0, 0.0, 0.0};
    opamp = '{0.0, 0.0, -wa * a0, 0.0, 0.0, -wa};

    // K [g1' g' m' c'] = G v + h [u d] + kc [o1' o']
    k[0] = '{cint, 0.0, 0.0, 0.0};
    conductance[0] = '{-(kin + 1.0) - gleak, gleak, 0.0, 0.0, 0.0, 0.0};
    h[0] = '{kin, -1.0};
    kc[0] = '{cint, 0.0};

    k[1] = '{0.0, ccx + 2 * cr, cr, -ccx};
    conductance[1] = '{0.0, -1 / rc, -1 / rc - 1 / ri2 - 1 / r2, 1 / r2, 0.0, 0.0};
    h[1] = '{0.0, -1 / ri2};
    kc[1] = '{0.0, cr};

    k[2] = '{0.0, cr, 2 * cr, 0.0};
    conductance[2] = '{0.0, 0.0, 1 / r2, -1 / r2 - 1 / r3, 0.0, 1 / r3};
    h[2] = '{0.0, 0.0};
    kc[2] = '{0.0, -cr};

    k[3] = '{0.0, -ccx, 0.0, ccx};
    conductance[3] = '{0.0, 1 / rcx, 0.0, 0.0, -1 / rcx, 0.0};
    h[3] = '{0.0, 0.0};
    kc[3] = '{0.0, 0.0};

    for (int i = 0; i < 4; i++) begin
      for (int j = 0; j < 4; j++) rows[i][j] = k[i][j];
      for (int j = 0; j < 6; j++) rows[i][4 + j] = conductance[i][j] + kc[i][0] * opamp1[j] + kc[i][1] * opamp[j];
      rows[i][10] = h[i][0];
      rows[i][11] = h[i][1];
    end

    gauss_jordan(rows, 4, 12);

    for (int i = 0; i < LOOP; i++) begin
      for (int j = 0; j < LOOP; j++) a_loop[i][j] = 0.0;
      bu_loop[i] = 0.0;
      bd_loop[i] = 0.0;
    end
    for (int i = 0; i < 4; i++) begin
      for (int j = 0; j < 6; j++) a_loop[node_state[i]][j] = rows[i][4 + j] / rows[i][i];
      bu_loop[node_state[i]] = rows[i][10] / rows[i][i];
      bd_loop[node_state[i]] = rows[i][11] / rows[i][i];
    end
    for (int j = 0; j < 6; j++) begin
      a_loop[1][j] = opamp1[j];
      a_loop[O][j] = opamp[j];
    end
  endtask

  // AUGMENTED SYSTEM
  //   v' = A v + b e,  e = u - d,  u = U s
  //   s' = w c,  c' = -w s,  d' = 0
  //   q' = (-kq (o + wb d) - q) / tau   (only when tau > 0)
  // U is the input amplitude; d is set by the caller at each DAC edge.
  task automatic build_system(real amplitude, real frequency);
    real w = 2 * PI * frequency;
    real tau = p["quantizer_tau_s"];
    real kq = p["quantizer_gain"];
    real wb = p["bypass_weight"];
    for (int i = 0; i < N; i++) for (int j = 0; j < N; j++) mz[i][j] = 0.0;
    for (int i = 0; i < LOOP; i++) begin
      for (int j = 0; j < LOOP; j++) mz[i][j] = a_loop[i][j];
      if (ORDER == 3) begin
        mz[i][S] = bu_loop[i] * amplitude;
        mz[i][D] = bd_loop[i];
      end else begin
        mz[i][S] = b_loop[i] * amplitude;
        mz[i][D] = -b_loop[i];
      end
    end
    mz[S][C] = w;
    mz[C][S] = -w;
    if (tau > 0) begin
      mz[Q][O] = -kq / tau;
      mz[Q][D] = -kq * wb / tau;
      mz[Q][Q] = -1 / tau;
    end
  endtask

  function automatic void multiply(const ref real left [N][N], const ref real right [N][N],
                                   ref real product [N][N]);
    for (int i = 0; i < N; i++)
      for (int j = 0; j < N; j++) begin
        product[i][j] = 0.0;
        for (int k = 0; k < N; k++) product[i][j] += left[i][k] * right[k][j];
      end
  endfunction

  // expm(Mz h) by scaling and squaring of a Taylor series
  task automatic transition(real step, output real phi [N][N]);
    real norm = 0.0;
    int squarings;
    real scaled [N][N];
    real term [N][N];
    real product [N][N];
    for (int i = 0; i < N; i++) begin
      real row = 0.0;
      for (int j = 0; j < N; j++) row += magnitude(mz[i][j] * step);
      if (row > norm) norm = row;
    end
    squarings = norm > 0.5 ? int'($ceil($ln(norm / 0.5) / $ln(2.0))) : 0;
    for (int i = 0; i < N; i++) begin
      for (int j = 0; j < N; j++) begin
        scaled[i][j] = mz[i][j] * step / $pow(2.0, squarings);
        term[i][j] = i == j ? 1.0 : 0.0;
        phi[i][j] = term[i][j];
      end
    end
    for (int order = 1; order < TAYLOR_TERMS; order++) begin
      multiply(term, scaled, product);
      for (int i = 0; i < N; i++)
        for (int j = 0; j < N; j++) begin
          term[i][j] = product[i][j] / order;
          phi[i][j] += term[i][j];
        end
    end
    for (int s = 0; s < squarings; s++) begin
      multiply(phi, phi, product);
      for (int i = 0; i < N; i++)
        for (int j = 0; j < N; j++) phi[i][j] = product[i][j];
    end
  endtask

  function automatic void advance(const ref real phi [N][N], ref real z [N]);
    real next [N];
    for (int i = 0; i < N; i++) begin
      next[i] = 0.0;
      for (int j = 0; j < N; j++) next[i] += phi[i][j] * z[j];
    end
    for (int i = 0; i < N; i++) z[i] = next[i];
  endfunction

  // The input's amplitude at a level: ORDER 2 takes the input gain ahead of its loop filter,
  // ORDER 3 has it in the integrator (Rin1 = Rd1/input_gain).
  function automatic real input_amplitude(real level_dbfs);
    real gain = ORDER == 3 ? 1.0 : p["input_gain"];
    return gain * $pow(10.0, level_dbfs / 20) * 1.0;
  endfunction

  // ORDER 3's overload reset (ovl_reset): the edge that decides the overload_run-th equal bit in a
  // row starts it; it holds the integrator and the resonator at zero (the switches across Cint and
  // the resonator capacitors; Cc' keeps its charge) for overload_clocks periods, and the bits
  // decided meanwhile are not counted.
  function automatic void hold_at_zero(ref real z [N]);
    z[0] = 0.0;  // g1
    z[1] = 0.0;  // o1
    z[2] = 0.0;  // g
    z[3] = 0.0;  // m
    z[O] = 0.0;
  endfunction

  // JOBS
  // Closed loop from a zero state, the bit in force +1. The quantizer decides on each rising edge
  // from the DAC output in force; the new bit reaches the DAC dac_delay_s later. For the first
  // burst_clocks edges the input has the level burst_dbfs (a burst job; 0 clocks for none).
  task automatic loop_job(int out, string name, real level_dbfs, real frequency, real phase,
                          longint skip, longint clocks, longint burst_clocks = 0, real burst_dbfs = 0.0);
    real period = 1.0 / p["clock_hz"];
    real delay = p["dac_delay_s"];
    real level = p["dac_level_v"];
    real kq = p["quantizer_gain"];
    real wb = p["bypass_weight"];
    real offset = p["comparator_offset_v"];
    real hysteresis = p["comparator_hysteresis_v"];
    bit pole = p["quantizer_tau_s"] > 0;
    real z [N];
    real vq;
    int bit_in_force = 1;
    int decision;
    string chunk = "";
    real burst1 [N][N];
    real burst2 [N][N];
    longint run_limit = ORDER == 3 ? longint'(p["overload_run"]) : 0;
    longint hold_clocks = ORDER == 3 ? longint'(p["overload_clocks"]) : 0;
    longint run = 0;
    longint hold = 0;
    longint ignored = 0;

    if (burst_clocks > 0) begin
      build_system(input_amplitude(burst_dbfs), frequency);
      transition(delay, burst1);
      transition(period - delay, burst2);
    end
    build_system(input_amplitude(level_dbfs), frequency);
    transition(delay, phi1);
    transition(period - delay, phi2);
    foreach (z[i]) z[i] = 0.0;
    z[S] = $sin(phase);
    z[C] = $cos(phase);
    z[D] = level;

    $fwrite(out, "%s ", name);
    for (longint n = 0; n < skip + clocks; n++) begin
      vq = pole ? z[Q] : -kq * (z[O] + wb * z[D]);
      decision = vq > offset - hysteresis * bit_in_force ? 1 : -1;
      if (ignored > 0) begin
        run = 0;
        ignored--;
      end else begin
        run = run > 0 && decision == bit_in_force ? run + 1 : 1;
      end
      if (run_limit > 0 && run >= run_limit) begin
        hold = hold_clocks;
        ignored = hold_clocks;
        run = 0;
      end
      if (n < burst_clocks) begin
        advance(burst1, z);
        z[D] = decision * level;
        advance(burst2, z);
      end else begin
        advance(phi1, z);
        z[D] = decision * level;
        advance(phi2, z);
      end
      if (hold > 0) begin
        hold_at_zero(z);
        hold--;
      end
      bit_in_force = decision;
      if (n >= skip) begin
        chunk = {chunk, decision > 0 ? "1" : "0"};
        if (chunk.len() == CHUNK) begin
          $fwrite(out, "%s", chunk);
          chunk = "";
        end
      end
    end
    $fwrite(out, "%s\n", chunk);
  endtask

  // Open loop, d = 0: y/u at `frequency` from Hann-weighted correlations of y and u at the
  // sampling edges. The window keeps the resonator's free ringing, which a lossless resonator
  // never loses, out of the ratio.
  task automatic ac_job(int out, string name, real frequency, longint settle, longint clocks);
    real period = 1.0 / p["clock_hz"];
    real amplitude = input_amplitude(0.0);
    real w = 2 * PI * frequency;
    real z [N];
    real y_re = 0.0, y_im = 0.0, u_re = 0.0, u_im = 0.0;
    real ratio_re, ratio_im, power;

    build_system(amplitude, frequency);
    transition(period, phi1);
    foreach (z[i]) z[i] = 0.0;
    z[C] = 1.0;

    for (longint n = 0; n < settle + clocks; n++) begin
      if (n >= settle) begin
        real window = 0.5 - 0.5 * $cos(2 * PI * real'(n - settle) / real'(clocks));
        real angle = w * real'(n) * period;
        real u = amplitude * z[S];
        y_re += window * z[O] * $cos(angle);
        y_im -= window * z[O] * $sin(angle);
        u_re += window * u * $cos(angle);
        u_im -= window * u * $sin(angle);
      end
      advance(phi1, z);
    end

    power = u_re * u_re + u_im * u_im;
    if (!(power > 0)) $fatal(1, "%s: no input over the correlation", name);
    ratio_re = (y_re * u_re + y_im * u_im) / power;
    ratio_im = (y_im * u_re - y_re * u_im) / power;
    $fwrite(out, "%s %.12e %.12e\n", name, ratio_re, ratio_im);
  endtask

  task automatic run_jobs(string jobs_path, string out_path);
    int jobs;
    int out;
    int number = 0;
    int count = 0;
    string line;
    string words[$];
    real nyquist = p["clock_hz"] / 2;
    jobs = $fopen(jobs_path, "r");
    if (jobs == 0) $fatal(1, "%s: no such file", jobs_path);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "%s: cannot be written", out_path);
    while ($fgets(line, jobs) > 0) begin
      real level, frequency, phase;
      longint skip, clocks;
      number++;
      split(line, words);
      if (words.size() == 0) continue;
      if (words[0] == "loop" && words.size() == 7) begin
        if (!parse_real(words[2], level) || !parse_real(words[3], frequency)
            || !parse_real(words[4], phase) || !parse_count(words[5], skip)
            || !parse_count(words[6], clocks) || clocks < 1 || frequency < 0 || frequency >= nyquist)
          $fatal(1, "%s:%0d: garbled loop job: '%s'", jobs_path, number, strip(line));
        loop_job(out, words[1], level, frequency, phase, skip, clocks);
        count++;
      end else if (words[0] == "burst" && words.size() == 9) begin
        longint burst_clocks;
        real burst_dbfs;
        if (!parse_count(words[2], burst_clocks) || !parse_real(words[3], burst_dbfs)
            || !parse_real(words[4], level) || !parse_real(words[5], frequency)
            || !parse_real(words[6], phase) || !parse_count(words[7], skip)
            || !parse_count(words[8], clocks) || clocks < 1 || burst_clocks < 1
            || frequency < 0 || frequency >= nyquist)
          $fatal(1, "%s:%0d: garbled burst job: '%s'", jobs_path, number, strip(line));
        loop_job(out, words[1], level, frequency, phase, skip, clocks, burst_clocks, burst_dbfs);
        count++;
      end else if (words[0] == "ac" && words.size() == 5) begin
        if (!parse_real(words[2], frequency) || !parse_count(words[3], skip)
            || !parse_count(words[4], clocks) || clocks < 1 || frequency <= 0 || frequency >= nyquist)
          $fatal(1, "%s:%0d: garbled ac job: '%s'", jobs_path, number, strip(line));
        ac_job(out, words[1], frequency, skip, clocks);
        count++;
      end else begin
        $fatal(1, "%s:%0d: not a job: '%s'", jobs_path, number, strip(line));
      end
    end
    $fclose(jobs);
    $fclose(out);
    if (count == 0) $fatal(1, "%s: no jobs", jobs_path);
  endtask

  initial begin
    string params_path, jobs_path, out_path;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=PATH");
    if (!$value$plusargs("jobs=%s", jobs_path)) $fatal(1, "no +jobs=PATH");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=PATH");
    read_parameters(params_path);
    check_parameters();
    if (ORDER == 3) build_loop_filter3();
    else build_loop_filter();
    run_jobs(jobs_path, out_path);
    $finish;
  end

endmodule
