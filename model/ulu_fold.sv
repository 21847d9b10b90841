// ulu-fold real-number model
`timescale 1ns / 1ps

// The mixer's IF amplitude for a trim code, an RF level and a supply. The trim code sets the
// transconductor current igm = I_u (12 + code), and the small-signal conversion gain follows igm
// to the power p. The supply moves the gain by a slope in dB per volt, and a third-order term
// compresses it, so that an RF pin amplitude A gives an IF amplitude g0 (A - c3 A^3).
module ulu_fold_model (
    input  logic [3:0] trim,     // trim3 .. trim0
    input  real        rf_dbm,   // available RF power
    input  real        vdd,
    output real        if_amp,   // V peak, differential
    output real        gain_db,  // IF amplitude over RF pin amplitude
    output logic       valid
);

  localparam real R_SOURCE = 50.0;
  localparam int  BASE_UNITS = 12;

  // Parameters of one corner, read by load()
  real g_ref_db;  // small-signal gain at code 0000, vdd = v_ref
  real p;         // gain exponent in igm
  real s_vdd;     // dB per volt
  real v_ref;
  real c3;        // per V^2, 1 / A_IIP3^2 at the RF pins
  real k_in;      // RF pin amplitude over source EMF
  int  loaded = 0;

  // Lines "name = number"; blank lines and '#' lines are skipped, anything else is fatal.
  task automatic load(input string path);
    int fd, n, got;
    string line, name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
    got = 0;
    while ($fgets(line, fd) > 0) begin
      if (line.len() <= 1 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s = %f", name, value);
      if (n != 2) $fatal(1, "model: unparsed line in %s: %s", path, line);
      if (name == "g_ref_db") begin g_ref_db = value; got |= 1; end
      else if (name == "p") begin p = value; got |= 2; end
      else if (name == "s_vdd") begin s_vdd = value; got |= 4; end
      else if (name == "v_ref") begin v_ref = value; got |= 8; end
      else if (name == "c3") begin c3 = value; got |= 16; end
      else if (name == "k_in") begin k_in = value; got |= 32; end
      else $fatal(1, "model: unknown parameter %s in %s", name, path);
    end
    $fclose(fd);
    if (got != 63) $fatal(1, "model: %s lacks parameters (mask %0d of 63)", path, got);
    if (!(k_in > 0.0) || !(p > 0.0)) $fatal(1, "model: k_in and p must be positive in %s", path);
    loaded = loaded + 1;
  endtask

  real units, emf, a, g0_db, g0, a_peak;

  always @(trim, rf_dbm, vdd, loaded) begin
    valid = (loaded > 0) && !$isunknown(trim) && (rf_dbm == rf_dbm) && (vdd == vdd);
    if (!valid) begin
      if_amp  = 0.0 / 0.0;
      gain_db = 0.0 / 0.0;
    end else begin
      units = BASE_UNITS + trim;
      emf = $sqrt(8.0 * R_SOURCE * 1.0e-3 * 10.0 ** (rf_dbm / 10.0));
      a = k_in * emf;
      g0_db = g_ref_db + 20.0 * p * $log10(units / BASE_UNITS) + s_vdd * (vdd - v_ref);
      g0 = 10.0 ** (g0_db / 20.0);

      // Past the cubic's peak the output stays at the peak.
      a_peak = (c3 > 0.0) ? 1.0 / $sqrt(3.0 * c3) : a;
      if_amp = (a < a_peak) ? g0 * (a - c3 * a ** 3) : g0 * (a_peak - c3 * a_peak ** 3);
      gain_db = 20.0 * $log10(if_amp / a);
    end
  end

endmodule
