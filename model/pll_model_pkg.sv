// Model parameters read from a fitted parameter file, with the curves they describe.
`timescale 1ns/1fs

package pll_model_pkg;

  // FIXED BY DESIGN
  localparam real V_PUMP_LOW = 0.25;        // compliance of both pumps
  localparam real V_PUMP_HIGH = 1.35;
  localparam real TIME_STEP = 250.0e-12;
  localparam int  POINTS = 5;

  // FITTED AT A CORNER
  string corner;
  real   vdd, fref;
  real   window_low, window_mid, window_high;
  real   vco_f [4][POINTS];
  real   vco_k_vbp [4][POINTS];
  real   vco_f_slope [4][POINTS];      // Hz per point step, set when loaded
  real   vco_k_slope [4][POINTS];
  real   i_tail [POINTS];
  real   r_bias [POINTS];
  real   pump_main_ratio, pump_second_ratio, pump_net_charge;
  real   c1, c2;
  real   pfd_reset, pfd_dead_zone, pfd_wide;
  real   div_delay, div_fmax;
  real   ffdac_unit_ratio;
  int    glide_band;
  bit    params_loaded = 1'b0;

  function real seconds_to_ns(input real seconds);
    return seconds * 1.0e9;
  endfunction

  // CURVES
  // Points sit at equal steps across the window. The ring's frequency and its
  // vbp share are monotone cubic Hermite curves (Fritsch-Carlson slopes), so
  // the gain has no step at a point; tail current and bias resistance are
  // piecewise linear. Outside the window the end tangents run on, the vbp
  // share holds its end value, and the blocks assert when the loop goes there.
  // Hot paths are static functions without system calls, because Icarus spends
  // most of a closed-loop run in automatic frames and system function calls.
  function real position_of(input real vctrl);
    return (vctrl - window_low) / (window_high - window_low) * real'(POINTS - 1);
  endfunction

  function int segment(input real position);
    int k;
    k = 0;
    while (k < POINTS - 2 && position >= real'(k + 1)) k++;
    return k;
  endfunction

  function real end_slope(input real near, input real far);
    real slope;
    slope = 0.5 * (3.0 * near - far);
    if (slope * near <= 0.0) return 0.0;
    if (near * far < 0.0 && slope * slope > 9.0 * near * near) return 3.0 * near;
    return slope;
  endfunction

  // Fritsch-Carlson slopes per step of band's frequency (which 0) or vbp share (which 1)
  task automatic monotone_slopes(input int band, input int which);
    real values [POINTS];
    real slopes [POINTS];
    real secant [POINTS-1];
    real alpha, beta, scale;
    for (int k = 0; k < POINTS; k++) values[k] = (which == 0) ? vco_f[band][k] : vco_k_vbp[band][k];
    for (int k = 0; k < POINTS - 1; k++) secant[k] = values[k+1] - values[k];
    for (int k = 1; k < POINTS - 1; k++)
      slopes[k] = (secant[k-1] * secant[k] > 0.0) ? 0.5 * (secant[k-1] + secant[k]) : 0.0;
    slopes[0] = end_slope(secant[0], secant[1]);
    slopes[POINTS-1] = end_slope(secant[POINTS-2], secant[POINTS-3]);
    for (int k = 0; k < POINTS - 1; k++) begin
      if (secant[k] == 0.0) begin
        slopes[k] = 0.0;
        slopes[k+1] = 0.0;
      end else begin
        alpha = slopes[k] / secant[k];
        beta = slopes[k+1] / secant[k];
        if (alpha * alpha + beta * beta > 9.0) begin
          scale = 3.0 / $sqrt(alpha * alpha + beta * beta);
          slopes[k] = scale * alpha * secant[k];
          slopes[k+1] = scale * beta * secant[k];
        end
      end
    end
    for (int k = 0; k < POINTS; k++)
      if (which == 0) vco_f_slope[band][k] = slopes[k];
      else vco_k_slope[band][k] = slopes[k];
  endtask

  // value and slope per step of the Hermite segment k at t
  function real hermite(input real y0, input real y1, input real m0, input real m1, input real t);
    return (2.0 * t * t * t - 3.0 * t * t + 1.0) * y0 + (t * t * t - 2.0 * t * t + t) * m0
           + (3.0 * t * t - 2.0 * t * t * t) * y1 + (t * t * t - t * t) * m1;
  endfunction

  function real hermite_slope(input real y0, input real y1, input real m0, input real m1, input real t);
    return (6.0 * t * t - 6.0 * t) * (y0 - y1) + (3.0 * t * t - 4.0 * t + 1.0) * m0 + (3.0 * t * t - 2.0 * t) * m1;
  endfunction

  function real band_frequency(input int band, input real vctrl);
    real x;
    int  k;
    x = position_of(vctrl);
    if (x < 0.0) return vco_f[band][0] + vco_f_slope[band][0] * x;
    if (x > real'(POINTS - 1))
      return vco_f[band][POINTS-1] + vco_f_slope[band][POINTS-1] * (x - real'(POINTS - 1));
    k = segment(x);
    return hermite(vco_f[band][k], vco_f[band][k+1], vco_f_slope[band][k], vco_f_slope[band][k+1], x - real'(k));
  endfunction

  function real band_gain(input int band, input real vctrl);   // Hz/V, negative
    real x, slope;
    int  k;
    x = position_of(vctrl);
    if (x < 0.0) slope = vco_f_slope[band][0];
    else if (x > real'(POINTS - 1)) slope = vco_f_slope[band][POINTS-1];
    else begin
      k = segment(x);
      slope = hermite_slope(vco_f[band][k], vco_f[band][k+1], vco_f_slope[band][k], vco_f_slope[band][k+1],
                            x - real'(k));
    end
    return slope * real'(POINTS - 1) / (window_high - window_low);
  endfunction

  function real vbp_share(input int band, input real vctrl);
    real x;
    int  k;
    x = position_of(vctrl);
    if (x <= 0.0) return vco_k_vbp[band][0];
    if (x >= real'(POINTS - 1)) return vco_k_vbp[band][POINTS-1];
    k = segment(x);
    return hermite(vco_k_vbp[band][k], vco_k_vbp[band][k+1], vco_k_slope[band][k], vco_k_slope[band][k+1],
                   x - real'(k));
  endfunction

  // f = F_B(vctrl) + k_B(vctrl) * F_B'(vctrl) * (vbp - vctrl)
  function real ring_frequency(input int band, input real vctrl, input real vbp);
    return band_frequency(band, vctrl) + vbp_share(band, vctrl) * band_gain(band, vctrl) * (vbp - vctrl);
  endfunction

  function real tail_current(input real vctrl);
    real x;
    int  k;
    x = position_of(vctrl);
    k = segment(x);
    return i_tail[k] + (i_tail[k+1] - i_tail[k]) * (x - real'(k));
  endfunction

  function real bias_resistance(input real vctrl);
    real x;
    int  k;
    x = position_of(vctrl);
    k = segment(x);
    return r_bias[k] + (r_bias[k+1] - r_bias[k]) * (x - real'(k));
  endfunction

  function real main_pump(input real vctrl);
    return pump_main_ratio * tail_current(vctrl);
  endfunction

  // vctrl at which band runs at frequency, by bisection over the window
  function automatic real vctrl_for(input int band, input real frequency);
    real low, high, middle;
    low = window_low;
    high = window_high;
    repeat (40) begin
      middle = 0.5 * (low + high);
      if (band_frequency(band, middle) > frequency) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // PARAMETER FILE
  // Every key must appear exactly once with one value, and anything else in
  // the file is fatal, so that a fit that changes its keys cannot pass unnoticed.
  function automatic bit is_number(input string text);
    int  i, digits, exponent_digits;
    byte c;
    i = 0;
    digits = 0;
    exponent_digits = 0;
    if (text.len() == 0) return 1'b0;
    c = text[0];
    if (c == "+" || c == "-") i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_word(input string text);
    byte c;
    if (text.len() == 0) return 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      c = text[i];
      if (!((c >= "a" && c <= "z") || (c >= "A" && c <= "Z") || (c >= "0" && c <= "9") || c == "_"))
        return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic string strip_comment(input string line);
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") return line.substr(0, i - 1);
    end
    return line;
  endfunction

  localparam int SCALAR_KEYS = 18;
  localparam int KEYS = SCALAR_KEYS + 8 * POINTS + 2 * POINTS;

  function automatic string key_name(input int index);
    string scalars [SCALAR_KEYS];
    int    k;
    scalars = '{"corner", "vdd", "fref", "window_low", "window_mid", "window_high",
                "pump_main_ratio", "pump_second_ratio", "pump_net_charge", "c1", "c2",
                "pfd_reset", "pfd_dead_zone", "pfd_wide", "div_delay", "div_fmax",
                "ffdac_unit_ratio", "glide_band"};
    if (index < SCALAR_KEYS) return scalars[index];
    k = index - SCALAR_KEYS;
    if (k < 4 * POINTS) return $sformatf("vco_f_b%0d_p%0d", k / POINTS, k % POINTS);
    k -= 4 * POINTS;
    if (k < 4 * POINTS) return $sformatf("vco_k_vbp_b%0d_p%0d", k / POINTS, k % POINTS);
    k -= 4 * POINTS;
    if (k < POINTS) return $sformatf("i_tail_p%0d", k);
    return $sformatf("r_bias_p%0d", k - POINTS);
  endfunction

  function automatic int key_index(input string name);
    for (int i = 0; i < KEYS; i++) if (key_name(i) == name) return i;
    return -1;
  endfunction

  task automatic store(input string name, input string text, input real value);
    if (name == "corner") corner = text;
    else if (name == "vdd") vdd = value;
    else if (name == "fref") fref = value;
    else if (name == "window_low") window_low = value;
    else if (name == "window_mid") window_mid = value;
    else if (name == "window_high") window_high = value;
    else if (name == "pump_main_ratio") pump_main_ratio = value;
    else if (name == "pump_second_ratio") pump_second_ratio = value;
    else if (name == "pump_net_charge") pump_net_charge = value;
    else if (name == "c1") c1 = value;
    else if (name == "c2") c2 = value;
    else if (name == "pfd_reset") pfd_reset = value;
    else if (name == "pfd_dead_zone") pfd_dead_zone = value;
    else if (name == "pfd_wide") pfd_wide = value;
    else if (name == "div_delay") div_delay = value;
    else if (name == "div_fmax") div_fmax = value;
    else if (name == "ffdac_unit_ratio") ffdac_unit_ratio = value;
    else if (name == "glide_band") glide_band = int'(value);
    else begin
      for (int b = 0; b < 4; b++)
        for (int p = 0; p < POINTS; p++)
          if (name == $sformatf("vco_f_b%0d_p%0d", b, p)) vco_f[b][p] = value;
          else if (name == $sformatf("vco_k_vbp_b%0d_p%0d", b, p)) vco_k_vbp[b][p] = value;
      for (int p = 0; p < POINTS; p++) begin
        if (name == $sformatf("i_tail_p%0d", p)) i_tail[p] = value;
        if (name == $sformatf("r_bias_p%0d", p)) r_bias[p] = value;
      end
    end
  endtask

  task automatic load_params(input string path);
    int    fd, fields, line_number;
    int    index;
    string line, name, text, extra;
    int    seen [KEYS];
    real   value;

    for (int i = 0; i < KEYS; i++) seen[i] = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "parameter file %s cannot be read", path);

    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      name = "";
      text = "";
      extra = "";
      fields = $sscanf(strip_comment(line), "%s %s %s", name, text, extra);
      if (fields <= 0 || name == "") continue;
      if (fields != 2) $fatal(1, "%s line %0d: expected a name and one value", path, line_number);
      index = key_index(name);
      if (index < 0) $fatal(1, "%s line %0d: unknown key %s", path, line_number, name);
      if (seen[index] != 0) $fatal(1, "%s line %0d: key %s repeated", path, line_number, name);
      seen[index] = 1;
      if (name == "corner") begin
        if (!is_word(text)) $fatal(1, "%s line %0d: corner %s is not a word", path, line_number, text);
        value = 0.0;
      end else begin
        if (!is_number(text)) $fatal(1, "%s line %0d: %s is not a number", path, line_number, text);
        value = text.atoreal();
      end
      if (name == "glide_band" && value != 0.0 && value != 1.0 && value != 2.0 && value != 3.0)
        $fatal(1, "%s line %0d: glide_band %s is not a band", path, line_number, text);
      store(name, text, value);
    end
    $fclose(fd);

    for (int i = 0; i < KEYS; i++)
      if (seen[i] == 0) $fatal(1, "%s: key %s missing", path, key_name(i));

    // shape checks the curves rely on
    if (!(window_low < window_mid && window_mid < window_high))
      $fatal(1, "%s: window taps out of order", path);
    for (int b = 0; b < 4; b++)
      for (int p = 0; p < POINTS - 1; p++)
        if (!(vco_f[b][p] > vco_f[b][p+1])) $fatal(1, "%s: band %0d frequency does not fall with vctrl", path, b);
    for (int b = 0; b < 4; b++)
      for (int p = 0; p < POINTS; p++)
        if (!(vco_k_vbp[b][p] > 0.0)) $fatal(1, "%s: band %0d vbp share is not positive at point %0d", path, b, p);
    if (fref <= 0.0 || c1 <= 0.0 || c2 <= 0.0 || div_fmax <= 0.0) $fatal(1, "%s: non-positive value", path);

    for (int b = 0; b < 4; b++) begin
      monotone_slopes(b, 0);
      monotone_slopes(b, 1);
    end
    params_loaded = 1'b1;
  endtask

endpackage
