// ----------------------------------------------------------------------------
// onasigma_model.sv  real-number model of the modulator loop
// ----------------------------------------------------------------------------

module onasigma_model;

  // ==========================================================================
  //  Parameters
  // ==========================================================================
  // The defaults are the ideal loop. A parameter file given by +params=FILE
  // overrides any of them, one "name value" a line.

  // Cap ratios
  real a1 = 0.2;
  real a2 = 0.5;
  real f2 = 0.1;
  real k  = 0.5;

  // OTA DC gains, 400 dB standing for an ideal amplifier
  real ota1_gain_db = 400.0;
  real ota2_gain_db = 400.0;

  // Second-integrator settling, the share of its charge moved in phase 2
  real int2_settled = 1.0;

  // Output swing limits of v1 and v2, full scale 1
  real v1_limit = 1.0e3;
  real v2_limit = 1.0e3;

  // Comparator offset, in full scale at the adder (v2 + k v1)
  real comparator_offset = 0.0;

  // Input-referred offset and trim DAC, in volts, with a signed code. A
  // code moves the offset by trim_step_v a unit, or, where the shifts of the
  // magnitude bits are given (trim_weight_0 for TRIM[0] up to trim_weight_4),
  // by the sum of its bits' shifts in the direction of its sign.
  real offset_v     = 0.0;
  real trim_step_v  = 0.0;
  real trim_code    = 0.0;
  real trim_weight [0:4];
  real full_scale_v = 1.8;

  // Noise: capacitors in farads, OTA1 input noise in volts rms a sample
  real temperature_c = 27.0;
  real cs1_f         = 0.0;
  real cs2_f         = 0.0;
  real cf2_f         = 0.0;
  real ci2_f         = 0.0;
  real ota1_noise_v  = 0.0;

  // Static summing-node error of OTA1 against v1, both in full scale. Where
  // it is given, it takes the place of ota1_gain_db in the first integrator.
  real static_points = 0.0;
  real static_v1    [0:31];
  real static_error [0:31];

  // Charge error of each first-integrator step, against the step u - y
  real charge_points = 0.0;
  real charge_step  [0:31];
  real charge_error [0:31];

  // Sequencer
  real reset_cycles = 20.0;

  // Input: a DC level plus a sine on an FFT bin
  real input_dc   = 0.0;
  real sine_dbfs  = -400.0;
  real sine_bin   = 0.0;
  real fft_points = 65536.0;
  real bits       = 1024.0;
  real seed       = 1.0;

  // ==========================================================================
  //  Parameter file
  // ==========================================================================

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI        = 3.141592653589793;

  string params_path;
  string bits_path;

  task automatic fail(input string message);
    $display("onasigma_model: error: %s", message);
    $fatal(1);
  endtask

  // Each name is the variable that it sets
  `define TAKE(variable) else if (name == `"variable`") variable = value;

  task automatic set_parameter(input string name, input real value, input int line);
    int index;
    if (0) ;
    `TAKE(a1)
    `TAKE(a2)
    `TAKE(f2)
    `TAKE(k)
    `TAKE(ota1_gain_db)
    `TAKE(ota2_gain_db)
    `TAKE(int2_settled)
    `TAKE(v1_limit)
    `TAKE(v2_limit)
    `TAKE(comparator_offset)
    `TAKE(offset_v)
    `TAKE(trim_step_v)
    `TAKE(trim_code)
    `TAKE(full_scale_v)
    `TAKE(temperature_c)
    `TAKE(cs1_f)
    `TAKE(cs2_f)
    `TAKE(cf2_f)
    `TAKE(ci2_f)
    `TAKE(ota1_noise_v)
    `TAKE(charge_points)
    `TAKE(static_points)
    `TAKE(reset_cycles)
    `TAKE(input_dc)
    `TAKE(sine_dbfs)
    `TAKE(sine_bin)
    `TAKE(fft_points)
    `TAKE(bits)
    `TAKE(seed)
    else if ($sscanf(name, "charge_step_%d", index) == 1 && index >= 0 && index < 32
             && name == $sformatf("charge_step_%0d", index))
      charge_step[index] = value;
    else if ($sscanf(name, "charge_error_%d", index) == 1 && index >= 0 && index < 32
             && name == $sformatf("charge_error_%0d", index))
      charge_error[index] = value;
    else if ($sscanf(name, "static_v1_%d", index) == 1 && index >= 0 && index < 32
             && name == $sformatf("static_v1_%0d", index))
      static_v1[index] = value;
    else if ($sscanf(name, "static_error_%d", index) == 1 && index >= 0 && index < 32
             && name == $sformatf("static_error_%0d", index))
      static_error[index] = value;
    else if ($sscanf(name, "trim_weight_%d", index) == 1 && index >= 0 && index < 5
             && name == $sformatf("trim_weight_%0d", index))
      trim_weight[index] = value;
    else
      fail($sformatf("%s line %0d: unknown parameter '%s'", params_path, line, name));
  endtask

  task automatic read_parameters();
    int    file;
    int    line;
    int    count;
    int    given;
    string text;
    string name;
    string rest;
    real   value;

    file = $fopen(params_path, "r");
    if (file == 0)
      fail($sformatf("cannot read parameter file '%s'", params_path));

    line  = 0;
    given = 0;
    while ($fgets(text, file) != 0) begin
      line++;
      if (text.len() == 0 || text[0] == "#" || text == "\n")
        continue;
      rest  = "";
      count = $sscanf(text, "%s %g %s", name, value, rest);
      if (count != 2 || rest != "")
        fail($sformatf("%s line %0d: expected 'name value', read '%s'",
                       params_path, line, text.substr(0, text.len() - 2)));
      if (value != value || value - value != 0.0)
        fail($sformatf("%s line %0d: %s is not a finite number", params_path, line, name));
      set_parameter(name, value, line);
      given++;
    end
    $fclose(file);
    if (given == 0)
      fail($sformatf("parameter file '%s' holds no parameter", params_path));
  endtask

  task automatic check_parameters();
    if (a1 <= 0.0 || a2 <= 0.0 || f2 <= 0.0 || k <= 0.0)
      fail("cap ratios must be positive");
    if (charge_points < 0 || charge_points > 32 || charge_points != $floor(charge_points))
      fail("charge_points must be a whole number from 0 to 32");
    for (int i = 1; i < charge_points; i++)
      if (charge_step[i] <= charge_step[i-1])
        fail("charge_step_N must rise with N");
    if (static_points == 1 || static_points < 0 || static_points > 32
        || static_points != $floor(static_points))
      fail("static_points must be 0 or a whole number from 2 to 32");
    for (int i = 1; i < static_points; i++)
      if (static_v1[i] <= static_v1[i-1])
        fail("static_v1_N must rise with N");
    if (bits < 1 || bits != $floor(bits) || reset_cycles < 0 || reset_cycles != $floor(reset_cycles))
      fail("bits and reset_cycles must be whole numbers");
    if (trim_code != $floor(trim_code))
      fail("trim_code must be a whole number");
    for (int i = 0; i < 5; i++)
      if (trim_weight[i] < 0.0)
        fail("trim_weight_N must not be negative");
    if (weighted_trim() && trim_step_v != 0.0)
      fail("give trim_step_v or trim_weight_N, not both");
    if (weighted_trim() && (trim_code > 31.0 || trim_code < -31.0))
      fail("trim_code must lie from -31 to 31 with trim_weight_N");
    if (full_scale_v <= 0.0 || v1_limit <= 0.0 || v2_limit <= 0.0)
      fail("full_scale_v and the swing limits must be positive");
    if (cs1_f < 0.0 || cs2_f < 0.0 || cf2_f < 0.0 || ci2_f < 0.0 || ota1_noise_v < 0.0)
      fail("capacitors and noise must not be negative");
    if ((cs2_f > 0.0 || cf2_f > 0.0) && ci2_f <= 0.0)
      fail("ci2_f must be given with cs2_f and cf2_f");
  endtask

  // ==========================================================================
  //  Loop terms
  // ==========================================================================

  function automatic bit weighted_trim();
    for (int i = 0; i < 5; i++)
      if (trim_weight[i] != 0.0)
        return 1;
    return 0;
  endfunction

  // Input-referred shift of the trim code, in volts
  function automatic real trim_shift();
    int  magnitude;
    real shift;
    if (!weighted_trim())
      return trim_code * trim_step_v;
    magnitude = trim_code < 0.0 ? int'(-trim_code) : int'(trim_code);
    shift = 0.0;
    for (int i = 0; i < 5; i++)
      if (magnitude & (1 << i))
        shift = shift + trim_weight[i];
    return trim_code < 0.0 ? -shift : shift;
  endfunction

  // Finite OTA gain A, from the charge on the summing node: the pole moves
  // to (1 + 1/A) / (1 + (1 + Cs/Ci)/A) and the input charge is scaled by
  // 1 / (1 + (1 + Cs/Ci)/A), where Cs is every capacitor switched onto it.
  function automatic real leak(input real gain_db, input real switched);
    real inverse;
    inverse = 10.0 ** (-gain_db / 20.0);
    return (1.0 + inverse) / (1.0 + (1.0 + switched) * inverse);
  endfunction

  function automatic real transfer(input real gain_db, input real switched);
    real inverse;
    inverse = 10.0 ** (-gain_db / 20.0);
    return 1.0 / (1.0 + (1.0 + switched) * inverse);
  endfunction

  // Charge error of a first-integrator step, in full scale of v1, by linear
  // interpolation and held beyond the table's ends
  function automatic real step_error(input real step);
    real share;
    if (charge_points == 0)
      return 0.0;
    if (step <= charge_step[0])
      return charge_error[0];
    for (int i = 1; i < charge_points; i++)
      if (step <= charge_step[i]) begin
        share = (step - charge_step[i-1]) / (charge_step[i] - charge_step[i-1]);
        return charge_error[i-1] + share * (charge_error[i] - charge_error[i-1]);
      end
    return charge_error[int'(charge_points) - 1];
  endfunction

  // Static error of OTA1 at v1, by linear interpolation, and along the end
  // segments beyond the table
  function automatic real static_gain_error(input real level);
    int i;
    if (static_points == 0)
      return 0.0;
    for (i = 1; i < static_points - 1; i++)
      if (level <= static_v1[i])
        break;
    return static_error[i-1] + (level - static_v1[i-1]) * (static_error[i] - static_error[i-1])
                               / (static_v1[i] - static_v1[i-1]);
  endfunction

  // First-integrator step with the static error g: the charge on the summing
  // node gives v1' + (1 + a1) g(v1') = v1 + g(v1) + a1 (u - y), solved by
  // fixed-point iteration, which converges at once because g' is near 1/A.
  function automatic real static_step(input real level, input real drive);
    real target, result;
    target = level + static_gain_error(level) + drive;
    result = target;
    repeat (4)
      result = target - (1.0 + a1) * static_gain_error(result);
    return result;
  endfunction

  // Seeded Gaussian of unit rms, from integer draws of rms 1e6
  integer noise_seed;

  function automatic real gaussian();
    return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
  endfunction

  // ==========================================================================
  //  Loop
  // ==========================================================================

  real   v1, v2, u, y;
  real   v1_next, v2_next;
  real   pole1, gain1, pole2, gain2;
  real   kt, ktc1_rms, ota1_rms, ktc2_rms;
  real   input_offset, amplitude;
  int    bit_file;
  int    written;
  bit    dvalid;

  initial begin
    if (!$value$plusargs("params=%s", params_path))
      fail("no parameter file, give +params=FILE");
    if (!$value$plusargs("bits=%s", bits_path))
      fail("no bit file, give +bits=FILE");
    read_parameters();
    check_parameters();

    // Derived terms
    pole1 = static_points > 0 ? 1.0 : leak(ota1_gain_db, a1);
    gain1 = static_points > 0 ? 1.0 : transfer(ota1_gain_db, a1);
    pole2 = leak(ota2_gain_db, a2 + f2);
    gain2 = transfer(ota2_gain_db, a2 + f2) * int2_settled;

    // Noise estimates from kT/C and .noise. Each capacitor samples kT/C on
    // each side in both phases, 4kT/C differential.
    kt       = BOLTZMANN * (temperature_c + 273.15);
    ktc1_rms = cs1_f > 0.0 ? $sqrt(4.0 * kt / cs1_f) / full_scale_v : 0.0;
    ota1_rms = ota1_noise_v / full_scale_v;
    ktc2_rms = ci2_f > 0.0 ? $sqrt(4.0 * kt * (cs2_f + cf2_f)) / ci2_f / full_scale_v : 0.0;

    input_offset = (offset_v + trim_shift()) / full_scale_v;
    amplitude    = 10.0 ** (sine_dbfs / 20.0);
    noise_seed   = int'(seed);

    $display("a1 = %.6f", a1);
    $display("a2 = %.6f", a2);
    $display("f2 = %.6f", f2);
    $display("k = %.6f", k);
    $display("pole1 = %.9f", pole1);
    $display("gain1 = %.9f", gain1);
    $display("pole2 = %.9f", pole2);
    $display("gain2 = %.9f", gain2);
    $display("input_offset = %.6e", input_offset);
    $display("ktc1_rms = %.6e", ktc1_rms);
    $display("ota1_rms = %.6e", ota1_rms);
    $display("static_points = %0d", int'(static_points));
    $display("ktc2_rms = %.6e", ktc2_rms);

    bit_file = $fopen(bits_path, "w");
    if (bit_file == 0)
      fail($sformatf("cannot write bit file '%s'", bits_path));

    // Sequencer reset, integrators held at zero until DVALID
    v1 = 0.0;
    v2 = 0.0;
    dvalid = 0;
    repeat (int'(reset_cycles)) #1;
    dvalid = 1;

    // Bits from DVALID
    written = 0;
    for (int n = 0; n < bits; n++) begin
      y = (v2 + k * v1 - comparator_offset >= 0.0) ? 1.0 : -1.0;
      u = input_dc + amplitude * $sin(2.0 * PI * sine_bin * n / fft_points);
      u = u + input_offset;

      // Terms that are off are skipped to save CPU. A draw is skipped only
      // while its term is off, so a run with every noise term on keeps the
      // bits of its seed.
      if (ktc1_rms > 0.0)
        u = u + ktc1_rms * gaussian();
      if (ota1_rms > 0.0)
        u = u + ota1_rms * gaussian();

      if (static_points > 0)
        v1_next = static_step(v1, a1 * (u - y));
      else
        v1_next = pole1 * v1 + gain1 * a1 * (u - y);
      if (charge_points > 0)
        v1_next = v1_next + step_error(u - y);
      v2_next = pole2 * v2 + gain2 * (a2 * v1 - f2 * y);
      if (ktc2_rms > 0.0)
        v2_next = v2_next + ktc2_rms * gaussian();

      // Swing limits
      v1 = v1_next > v1_limit ? v1_limit : (v1_next < -v1_limit ? -v1_limit : v1_next);
      v2 = v2_next > v2_limit ? v2_limit : (v2_next < -v2_limit ? -v2_limit : v2_next);

      $fwrite(bit_file, "%0d", y > 0.0);
      written++;
      if (written % 64 == 0)
        $fwrite(bit_file, "\n");
      #1;
    end
    if (written % 64 != 0)
      $fwrite(bit_file, "\n");
    $fclose(bit_file);
    $display("bits_written = %0d", written);
    $finish(0);
  end

endmodule
