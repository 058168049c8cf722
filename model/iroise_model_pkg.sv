// -----------------------------------------------------------------------------
// iroise_model_pkg.sv  Real-number down-converter model and trim search
// -----------------------------------------------------------------------------
package iroise_model_pkg;
  import irr_pkg::*;
  import number_text_pkg::*;

  // ---------------------------------------------------------------------------
  // Bands, codes and grid
  // ---------------------------------------------------------------------------
  localparam int  BAND_2G4        = 0;
  localparam int  BAND_5G2        = 1;
  localparam int  BANDS           = 2;
  localparam int  CODES           = 16;
  localparam int  MID_CODE        = 8;
  localparam int  NODES           = 3;
  localparam int  QUAD_LAW_POINTS = 256;
  localparam int  MAX_SWEEP       = 64;
  localparam real F_IF_HZ         = 20.0e6;
  localparam real SOURCE_OHM      = 50.0;
  localparam real BANDWIDTH_DB    = 30.0;

  // grid quantities, also the first three fields of a sweep point
  localparam int  AMP_I        = 0;
  localparam int  AMP_Q        = 1;
  localparam int  PHASE        = 2;
  localparam int  QUANTITIES   = 3;
  localparam int  SWEEP_F_LO   = 3;
  localparam int  SWEEP_FIELDS = 4;

  // LO-power steps
  localparam int  LO_M3       = 0;
  localparam int  LO_P3       = 1;
  localparam real LO_STEP_DBM = 3.0;

  // ---------------------------------------------------------------------------
  // Parameter set
  // ---------------------------------------------------------------------------
  // Icarus has neither unpacked structs nor working array properties in
  // classes, so a parameter set is one flat real array, in slots per band.
  localparam int F_LO_HZ             = 0;
  localparam int GRID                = 1;
  localparam int LO_POWER            = GRID + QUANTITIES * NODES * NODES;
  localparam int VQ_MV               = LO_POWER + 2 * QUANTITIES;
  localparam int FRONT_GAIN_RATIO_DB = VQ_MV + 1;
  localparam int FRONT_PHASE_ERR_DEG = VQ_MV + 2;
  localparam int FRONT_CG_I_DB       = VQ_MV + 3;
  localparam int FRONT_CG_Q_DB       = VQ_MV + 4;
  localparam int IF_GAIN_I_DB        = VQ_MV + 5;
  localparam int IF_GAIN_Q_DB        = VQ_MV + 6;
  localparam int IF_PHASE_DIFF_DEG   = VQ_MV + 7;
  localparam int SWEEP_COUNT         = VQ_MV + 8;
  localparam int SWEEP               = VQ_MV + 9;
  localparam int BAND_SLOTS          = SWEEP + SWEEP_FIELDS * MAX_SWEEP;
  localparam int COMPRESSION_PER_V2  = BANDS * BAND_SLOTS;
  localparam int PARAM_SLOTS         = COMPRESSION_PER_V2 + 1;

  function automatic string band_name(int band);
    return band == BAND_2G4 ? "2g4" : "5g2";
  endfunction

  function automatic int node_code(int node);
    case (node)
      0:       return 0;
      1:       return MID_CODE;
      default: return CODES - 1;
    endcase
  endfunction

  function automatic string quantity_name(int quantity);
    case (quantity)
      AMP_I:   return "amp_i_mv";
      AMP_Q:   return "amp_q_mv";
      PHASE:   return "phase_err_deg";
      default: return "f_lo_hz";
    endcase
  endfunction

  function automatic int band_slot(int band, int local_slot);
    return band * BAND_SLOTS + local_slot;
  endfunction

  function automatic int grid_slot(int band, int quantity, int var_node, int bal_node);
    return band_slot(band, GRID + (quantity * NODES + var_node) * NODES + bal_node);
  endfunction

  function automatic int lo_power_slot(int band, int step, int quantity);
    return band_slot(band, LO_POWER + step * QUANTITIES + quantity);
  endfunction

  function automatic int sweep_slot(int band, int point, int field);
    return band_slot(band, SWEEP + point * SWEEP_FIELDS + field);
  endfunction

  function automatic real band_param(input real p [], input int band, input int local_slot);
    return p[band_slot(band, local_slot)];
  endfunction

  // Name of a fixed slot, or "" for the sweep and derived slots.
  function automatic string slot_name(int slot);
    int band, local_slot, index;
    if (slot == COMPRESSION_PER_V2) return "mix.compression_per_v2";
    band       = slot / BAND_SLOTS;
    local_slot = slot % BAND_SLOTS;
    if (local_slot == F_LO_HZ)
      return {band_name(band), ".f_lo_hz"};
    if (local_slot >= GRID && local_slot < LO_POWER) begin
      index = local_slot - GRID;
      return $sformatf("%s.lo.%0d.%0d.%s", band_name(band), node_code(index / NODES % NODES),
                       node_code(index % NODES), quantity_name(index / (NODES * NODES)));
    end
    if (local_slot >= LO_POWER && local_slot < VQ_MV) begin
      index = local_slot - LO_POWER;
      return $sformatf("%s.lo_power.%s.%s", band_name(band),
                       index / QUANTITIES == LO_M3 ? "m3" : "p3", quantity_name(index % QUANTITIES));
    end
    case (local_slot)
      VQ_MV:               return {band_name(band), ".quad.vq_mv"};
      FRONT_GAIN_RATIO_DB: return {band_name(band), ".front.gain_ratio_db"};
      FRONT_PHASE_ERR_DEG: return {band_name(band), ".front.phase_err_deg"};
      FRONT_CG_I_DB:       return {band_name(band), ".front.cg_i_db"};
      FRONT_CG_Q_DB:       return {band_name(band), ".front.cg_q_db"};
      IF_GAIN_I_DB:        return {band_name(band), ".if.gain_i_db"};
      IF_GAIN_Q_DB:        return {band_name(band), ".if.gain_q_db"};
      IF_PHASE_DIFF_DEG:   return {band_name(band), ".if.phase_diff_deg"};
      default:             return "";
    endcase
  endfunction

  // Splits "B.sweep.K.field" into band, point and field. found is 0 when
  // the name is not a sweep name.
  task automatic parse_sweep_name(input  string name,
                                  output bit    found,
                                  output int    band,
                                  output int    point,
                                  output int    field);
    string prefix, rest, field_text;
    int    k, digits;
    found = 0;
    band  = -1;
    point = -1;
    field = -1;
    rest  = "";
    for (int b = 0; b < BANDS; b++) begin
      prefix = {band_name(b), ".sweep."};
      if (name.len() > prefix.len() && name.substr(0, prefix.len() - 1) == prefix) begin
        band = b;
        rest = name.substr(prefix.len(), name.len() - 1);
      end
    end
    if (band < 0) return;
    k      = 0;
    digits = 0;
    point  = 0;
    while (k < rest.len() && is_digit(rest[k]) && digits < 6) begin
      point = 10 * point + (rest[k] - "0");
      k++;
      digits++;
    end
    if (digits == 0 || k + 1 >= rest.len() || rest[k] != ".") return;
    field_text = rest.substr(k + 1, rest.len() - 1);
    for (int f = 0; f < SWEEP_FIELDS; f++)
      if (field_text == quantity_name(f)) field = f;
    found = field >= 0;
  endtask

  // ---------------------------------------------------------------------------
  // Loader
  // ---------------------------------------------------------------------------
  // Reads one name-value pair a line. Every fixed name must appear exactly
  // once, and the sweep, when present, must hold all four fields of points
  // 0 to N-1 in rising frequency. error is "" on success.
  task automatic load_params(input  string path,
                             output real   p [],
                             output string corner,
                             output string error);
    string line, name, text, extra;
    int    fd, line_number, fields, slot, band, point, field, corner_line;
    int    first_line [];
    string names [];
    real   number;
    bit    sweep_name;

    p           = new[PARAM_SLOTS];
    first_line  = new[PARAM_SLOTS];
    names       = new[PARAM_SLOTS];
    corner      = "";
    corner_line = 0;
    error       = "";
    line_number = 0;
    foreach (p[k]) begin
      p[k]          = not_a_number();
      first_line[k] = 0;
      names[k]      = slot_name(k);
    end

    fd = $fopen(path, "r");
    if (fd == 0) begin
      error = $sformatf("%s: cannot open the parameter file", path);
      return;
    end

    while ($fgets(line, fd) > 0) begin
      line_number++;
      for (int k = 0; k < line.len(); k++)
        if (line[k] == "#") begin
          if (k == 0) line = "";
          else line = line.substr(0, k - 1);
          break;
        end
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0) continue;
      if (fields != 2) begin
        error = $sformatf("%s line %0d: unparsed line, expected a name and a value", path, line_number);
        break;
      end

      // corner word
      if (name == "corner") begin
        if (corner_line != 0) begin
          error = $sformatf("%s line %0d: repeated name corner (first on line %0d)",
                            path, line_number, corner_line);
          break;
        end
        corner      = text;
        corner_line = line_number;
        continue;
      end

      // slot of the name
      slot = -1;
      foreach (names[k])
        if (names[k] != "" && names[k] == name) slot = k;
      if (slot < 0) parse_sweep_name(name, sweep_name, band, point, field);
      if (slot < 0 && sweep_name) begin
        if (point >= MAX_SWEEP) begin
          error = $sformatf("%s line %0d: sweep point %0d beyond the %0d points the model holds",
                            path, line_number, point, MAX_SWEEP);
          break;
        end
        slot = sweep_slot(band, point, field);
      end
      if (slot < 0) begin
        error = $sformatf("%s line %0d: unknown name %s", path, line_number, name);
        break;
      end
      if (first_line[slot] != 0) begin
        error = $sformatf("%s line %0d: repeated name %s (first on line %0d)",
                          path, line_number, name, first_line[slot]);
        break;
      end

      // numeric value
      if (is_non_finite_text(text)) begin
        error = $sformatf("%s line %0d: non-finite value '%s' for %s", path, line_number, text, name);
        break;
      end
      if (!is_number_text(text) || $sscanf(text, "%f", number) != 1) begin
        error = $sformatf("%s line %0d: unparsed value '%s' for %s", path, line_number, text, name);
        break;
      end
      if (!is_finite(number)) begin
        error = $sformatf("%s line %0d: non-finite value '%s' for %s", path, line_number, text, name);
        break;
      end
      p[slot]          = number;
      first_line[slot] = line_number;
    end
    $fclose(fd);
    if (error != "") return;

    // completeness
    if (corner_line == 0) begin
      error = $sformatf("%s: missing name corner", path);
      return;
    end
    foreach (names[k])
      if (names[k] != "" && first_line[k] == 0) begin
        error = $sformatf("%s: missing name %s", path, names[k]);
        return;
      end
    for (int b = 0; b < BANDS; b++) begin
      point = 0;
      for (int k = 0; k < MAX_SWEEP; k++)
        for (int f = 0; f < SWEEP_FIELDS; f++)
          if (first_line[sweep_slot(b, k, f)] != 0) point = k + 1;
      p[band_slot(b, SWEEP_COUNT)] = point;
      for (int k = 0; k < point; k++)
        for (int f = 0; f < SWEEP_FIELDS; f++)
          if (first_line[sweep_slot(b, k, f)] == 0) begin
            error = $sformatf("%s: missing name %s.sweep.%0d.%s", path, band_name(b), k, quantity_name(f));
            return;
          end
    end

    error = check_params(p);
    if (error != "") error = {path, ": ", error};
  endtask

  // Values the equations cannot take: a non-positive amplitude, scale or
  // frequency, or a sweep out of frequency order.
  function automatic string check_params(input real p []);
    int count;
    for (int b = 0; b < BANDS; b++) begin
      if (band_param(p, b, F_LO_HZ) <= 0.0) return {slot_name(band_slot(b, F_LO_HZ)), " must be positive"};
      if (band_param(p, b, VQ_MV) <= 0.0) return {slot_name(band_slot(b, VQ_MV)), " must be positive"};
      for (int q = AMP_I; q <= AMP_Q; q++) begin
        for (int v = 0; v < NODES; v++)
          for (int a = 0; a < NODES; a++)
            if (p[grid_slot(b, q, v, a)] <= 0.0) return {slot_name(grid_slot(b, q, v, a)), " must be positive"};
        for (int s = LO_M3; s <= LO_P3; s++)
          if (p[lo_power_slot(b, s, q)] <= 0.0) return {slot_name(lo_power_slot(b, s, q)), " must be positive"};
      end
      count = $rtoi(band_param(p, b, SWEEP_COUNT));
      for (int k = 0; k < count; k++) begin
        if (p[sweep_slot(b, k, AMP_I)] <= 0.0 || p[sweep_slot(b, k, AMP_Q)] <= 0.0)
          return $sformatf("%s.sweep.%0d: amplitudes must be positive", band_name(b), k);
        if (p[sweep_slot(b, k, SWEEP_F_LO)] <= 0.0)
          return $sformatf("%s.sweep.%0d.f_lo_hz must be positive", band_name(b), k);
        if (k > 0 && p[sweep_slot(b, k, SWEEP_F_LO)] <= p[sweep_slot(b, k - 1, SWEEP_F_LO)])
          return $sformatf("%s.sweep.%0d.f_lo_hz is not above point %0d", band_name(b), k, k - 1);
      end
    end
    return "";
  endfunction

  // ---------------------------------------------------------------------------
  // Quad law
  // ---------------------------------------------------------------------------
  // k(A) = (1/pi) int_0^2pi tanh(A cos(t) / 2Vq) cos(t) dt by the midpoint
  // rule on a quarter period, which the integrand's symmetry makes equal to
  // the whole. With 256 points the relative error stays below 1e-15 up to
  // A = 100 Vq and is 1e-10 at A = 200 Vq. It rises to 2e-6 in the
  // hard-switching limit, where the kink of |cos| at the crossing is felt.
  function automatic real quad_law(real amp_mv, real vq_mv);
    real step, scale, cosine, sum;
    step  = PI / (2.0 * QUAD_LAW_POINTS);
    scale = amp_mv / (2.0 * vq_mv);
    sum   = 0.0;
    for (int j = 0; j < QUAD_LAW_POINTS; j++) begin
      cosine = $cos((j + 0.5) * step);
      sum    = sum + $tanh(scale * cosine) * cosine;
    end
    return 4.0 / PI * step * sum;
  endfunction

  // ---------------------------------------------------------------------------
  // Grid interpolation
  // ---------------------------------------------------------------------------
  function automatic real lagrange_weight(int node, real code);
    real weight;
    weight = 1.0;
    for (int m = 0; m < NODES; m++)
      if (m != node) weight = weight * (code - node_code(m)) / (node_code(node) - node_code(m));
    return weight;
  endfunction

  function automatic real biquadratic(input real p [], input int band, input int quantity,
                                      input real var_code, input real bal_code);
    real sum;
    sum = 0.0;
    for (int v = 0; v < NODES; v++)
      for (int a = 0; a < NODES; a++)
        sum = sum + lagrange_weight(v, var_code) * lagrange_weight(a, bal_code)
                  * p[grid_slot(band, quantity, v, a)];
    return sum;
  endfunction

  function automatic real mid_value(input real p [], input int band, input int quantity);
    return p[grid_slot(band, quantity, 1, 1)];
  endfunction

  // ---------------------------------------------------------------------------
  // LO power and frequency
  // ---------------------------------------------------------------------------
  // x_mid(P) - x_mid(0), linear through -3, 0 and +3 dBm and extended
  // beyond.
  function automatic real lo_power_shift(input real p [], input int band, input int quantity,
                                         input real lo_dbm);
    if (lo_dbm < 0.0)
      return (mid_value(p, band, quantity) - p[lo_power_slot(band, LO_M3, quantity)]) * lo_dbm / LO_STEP_DBM;
    return (p[lo_power_slot(band, LO_P3, quantity)] - mid_value(p, band, quantity)) * lo_dbm / LO_STEP_DBM;
  endfunction

  // x(V, A, P) at the quads
  function automatic real lo_drive(input real p [], input int band, input int quantity,
                                   input real var_code, input real bal_code, input real lo_dbm);
    return biquadratic(p, band, quantity, var_code, bal_code) + lo_power_shift(p, band, quantity, lo_dbm);
  endfunction

  function automatic int sweep_count(input real p [], input int band);
    return $rtoi(band_param(p, band, SWEEP_COUNT));
  endfunction

  function automatic real sweep_frequency(input real p [], input int band, input int point);
    return p[sweep_slot(band, point, SWEEP_F_LO)];
  endfunction

  // "" when the band's sweep exists and spans the fit frequency
  function automatic string sweep_error(input real p [], input int band);
    int  count;
    real f_lo;
    count = sweep_count(p, band);
    f_lo  = band_param(p, band, F_LO_HZ);
    if (count == 0) return $sformatf("no %s.sweep points in the parameter file", band_name(band));
    if (f_lo < sweep_frequency(p, band, 0) || f_lo > sweep_frequency(p, band, count - 1))
      return $sformatf("%s sweep from %.9g to %.9g Hz does not span the fit frequency %.9g Hz",
                       band_name(band), sweep_frequency(p, band, 0),
                       sweep_frequency(p, band, count - 1), f_lo);
    return "";
  endfunction

  // x_sweep(f), linear between sweep points. The caller checks the span.
  function automatic real sweep_value(input real p [], input int band, input int quantity,
                                      input real f_hz);
    int  last;
    real f_low, f_high;
    last = sweep_count(p, band) - 1;
    for (int k = 0; k < last; k++) begin
      f_low  = sweep_frequency(p, band, k);
      f_high = sweep_frequency(p, band, k + 1);
      if (f_hz <= f_high || k == last - 1)
        return p[sweep_slot(band, k, quantity)] + (f_hz - f_low) / (f_high - f_low)
               * (p[sweep_slot(band, k + 1, quantity)] - p[sweep_slot(band, k, quantity)]);
    end
    return p[sweep_slot(band, 0, quantity)];
  endfunction

  function automatic real sweep_shift(input real p [], input int band, input int quantity,
                                      input real f_hz);
    return sweep_value(p, band, quantity, f_hz)
         - sweep_value(p, band, quantity, band_param(p, band, F_LO_HZ));
  endfunction

  // ---------------------------------------------------------------------------
  // Quad and IF outputs
  // ---------------------------------------------------------------------------
  function automatic real g_quad_db(input real p [], input int band,
                                    input real amp_i_mv, input real amp_q_mv);
    real vq;
    vq = band_param(p, band, VQ_MV);
    return band_param(p, band, FRONT_GAIN_RATIO_DB)
         + 20.0 * $log10(quad_law(amp_q_mv, vq) / quad_law(amp_i_mv, vq))
         - 20.0 * $log10(quad_law(mid_value(p, band, AMP_Q), vq) / quad_law(mid_value(p, band, AMP_I), vq));
  endfunction

  function automatic real pe_quad_deg(input real p [], input int band, input real phase_err_deg);
    return band_param(p, band, FRONT_PHASE_ERR_DEG) + phase_err_deg - mid_value(p, band, PHASE);
  endfunction

  // The Q amplifier's inputs cross at 5.2 GHz, so its quad-level sense flips.
  function automatic real output_sense(int band);
    return band == BAND_5G2 ? -1.0 : 1.0;
  endfunction

  function automatic real g_out_db(input real p [], input int band,
                                   input real amp_i_mv, input real amp_q_mv);
    return g_quad_db(p, band, amp_i_mv, amp_q_mv)
         + band_param(p, band, IF_GAIN_Q_DB) - band_param(p, band, IF_GAIN_I_DB);
  endfunction

  function automatic real pe_out_deg(input real p [], input int band, input real phase_err_deg);
    return output_sense(band) * pe_quad_deg(p, band, phase_err_deg)
         + band_param(p, band, IF_PHASE_DIFF_DEG);
  endfunction

  function automatic real irr_out_db(input real p [], input int band, input real amp_i_mv,
                                     input real amp_q_mv, input real phase_err_deg);
    return image_rejection_db(10.0 ** (g_out_db(p, band, amp_i_mv, amp_q_mv) / 20.0),
                              pe_out_deg(p, band, phase_err_deg));
  endfunction

  // ---------------------------------------------------------------------------
  // Conversion gain
  // ---------------------------------------------------------------------------
  function automatic real rf_amplitude_v(real rf_dbm);
    return $sqrt(2.0 * SOURCE_OHM * 1.0e-3 * 10.0 ** (rf_dbm / 10.0));
  endfunction

  // NaN once the static cubic has turned over, where it means nothing.
  function automatic real compression_db(input real p [], input real rf_dbm);
    real amplitude, factor;
    amplitude = rf_amplitude_v(rf_dbm);
    factor    = 1.0 + p[COMPRESSION_PER_V2] * amplitude * amplitude;
    if (!(factor > 0.0)) return not_a_number();
    return 20.0 * $log10(factor);
  endfunction

  function automatic real cg_i_db(input real p [], input int band, input real amp_i_mv,
                                  input real rf_dbm);
    real vq;
    vq = band_param(p, band, VQ_MV);
    return band_param(p, band, FRONT_CG_I_DB)
         + 20.0 * $log10(quad_law(amp_i_mv, vq) / quad_law(mid_value(p, band, AMP_I), vq))
         + band_param(p, band, IF_GAIN_I_DB) + compression_db(p, rf_dbm);
  endfunction

  function automatic real cg_q_db(input real p [], input int band, input real amp_q_mv,
                                  input real rf_dbm);
    real vq;
    vq = band_param(p, band, VQ_MV);
    return band_param(p, band, FRONT_CG_Q_DB)
         + 20.0 * $log10(quad_law(amp_q_mv, vq) / quad_law(mid_value(p, band, AMP_Q), vq))
         + band_param(p, band, IF_GAIN_Q_DB) + compression_db(p, rf_dbm);
  endfunction

  function automatic real cg_db(input real p [], input int band, input real amp_i_mv,
                                input real amp_q_mv, input real rf_dbm);
    real gain_i, gain_q;
    gain_i = cg_i_db(p, band, amp_i_mv, rf_dbm);
    gain_q = cg_q_db(p, band, amp_q_mv, rf_dbm);
    return gain_q < gain_i ? gain_q : gain_i;
  endfunction

  // ---------------------------------------------------------------------------
  // Trim search
  // ---------------------------------------------------------------------------
  // "" when both LO amplitudes at the codes are positive. Interpolation
  // between the nodes can overshoot below zero, where k(A) has no meaning.
  function automatic string drive_error(input real p [], input int band, input real var_code,
                                        input real bal_code, input real lo_dbm);
    real amp_i, amp_q;
    amp_i = lo_drive(p, band, AMP_I, var_code, bal_code, lo_dbm);
    amp_q = lo_drive(p, band, AMP_Q, var_code, bal_code, lo_dbm);
    if (amp_i > 0.0 && amp_q > 0.0) return "";
    return $sformatf("%s codes %0g/%0g at LO %0g dBm: LO amplitude %.4g mV (I), %.4g mV (Q) is not positive",
                     band_name(band), var_code, bal_code, lo_dbm, amp_i, amp_q);
  endfunction

  function automatic real irr_at_codes(input real p [], input int band, input real var_code,
                                       input real bal_code, input real lo_dbm);
    return irr_out_db(p, band, lo_drive(p, band, AMP_I, var_code, bal_code, lo_dbm),
                      lo_drive(p, band, AMP_Q, var_code, bal_code, lo_dbm),
                      lo_drive(p, band, PHASE, var_code, bal_code, lo_dbm));
  endfunction

  // Largest irr_out over the 256 pairs at LO 0 dBm. A tie keeps the first
  // pair in the order V outer, A inner.
  task automatic trim_search(input  real   p [],
                             input  int    band,
                             output int    var_code,
                             output int    bal_code,
                             output real   irr_db,
                             output string error);
    real irr;
    var_code = MID_CODE;
    bal_code = MID_CODE;
    irr_db   = not_a_number();
    error    = "";
    for (int v = 0; v < CODES; v++)
      for (int a = 0; a < CODES; a++) begin
        error = drive_error(p, band, v, a, 0.0);
        if (error != "") return;
        irr = irr_at_codes(p, band, v, a, 0.0);
        if (!is_finite(irr)) begin
          error = $sformatf("%s codes %0d/%0d: non-finite image rejection", band_name(band), v, a);
          return;
        end
        if ((v == 0 && a == 0) || irr > irr_db) begin
          var_code = v;
          bal_code = a;
          irr_db   = irr;
        end
      end
  endtask

  // ---------------------------------------------------------------------------
  // Rejection bandwidth
  // ---------------------------------------------------------------------------
  function automatic real sweep_irr_db(input real p [], input int band, input int var_code,
                                       input int bal_code, input real f_hz);
    return irr_out_db(p, band,
                      lo_drive(p, band, AMP_I, var_code, bal_code, 0.0) + sweep_shift(p, band, AMP_I, f_hz),
                      lo_drive(p, band, AMP_Q, var_code, bal_code, 0.0) + sweep_shift(p, band, AMP_Q, f_hz),
                      lo_drive(p, band, PHASE, var_code, bal_code, 0.0) + sweep_shift(p, band, PHASE, f_hz));
  endfunction

  // Widest run of swept frequencies around the fit frequency that keeps
  // irr_out at or above 30 dB. The fit frequency counts as a point of its own
  // when it falls between sweep points. Both edges are NaN when the fit
  // frequency itself misses 30 dB. The caller checks sweep_error first.
  task automatic rejection_bandwidth(input  real p [],
                                     input  int  band,
                                     input  int  var_code,
                                     input  int  bal_code,
                                     output real low_hz,
                                     output real high_hz);
    real f_lo, f;
    f_lo    = band_param(p, band, F_LO_HZ);
    low_hz  = not_a_number();
    high_hz = not_a_number();
    if (!(sweep_irr_db(p, band, var_code, bal_code, f_lo) >= BANDWIDTH_DB)) return;
    low_hz  = f_lo;
    high_hz = f_lo;
    for (int k = sweep_count(p, band) - 1; k >= 0; k--) begin
      f = sweep_frequency(p, band, k);
      if (f >= f_lo) continue;
      if (!(sweep_irr_db(p, band, var_code, bal_code, f) >= BANDWIDTH_DB)) break;
      low_hz = f;
    end
    for (int k = 0; k < sweep_count(p, band); k++) begin
      f = sweep_frequency(p, band, k);
      if (f <= f_lo) continue;
      if (!(sweep_irr_db(p, band, var_code, bal_code, f) >= BANDWIDTH_DB)) break;
      high_hz = f;
    end
  endtask

endpackage
