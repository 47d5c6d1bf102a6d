`ifndef CRETAU_MODEL_PKG_SVH
`define CRETAU_MODEL_PKG_SVH

`timescale 1ns / 1ps

// Parameter store, complex arithmetic and linear solver of the Cretau model

package cretau_model_pkg;

  localparam real PI = 3.14159265358979323846;

  // Array cells
  localparam int CELLS = 5;
  localparam int CARRAY = 0;
  localparam int CARRAY_HALF = 1;
  localparam int CARRAY_EIGHTH = 2;
  localparam int CARRAY_LEAD = 3;
  localparam int CARRAY_CROSS = 4;
  localparam int MAX_BITS = 7;

  function automatic string cell_name(int kind);
    case (kind)
      CARRAY:        return "carray";
      CARRAY_HALF:   return "carray_half";
      CARRAY_EIGHTH: return "carray_eighth";
      CARRAY_LEAD:   return "carray_lead";
      default:       return "carray_cross";
    endcase
  endfunction

  function automatic int cell_bits(int kind);
    return kind == CARRAY_LEAD || kind == CARRAY_CROSS ? 5 : 7;
  endfunction

  // Parameter names
  localparam int PARAMETERS = 79;

  string names [PARAMETERS];
  real   values [PARAMETERS];
  bit    seen [PARAMETERS];
  int    defined = 0;
  bit    loaded = 1'b0;
  real   r_scale = 1.0;
  real   c_scale = 1.0;

  // Array cells, copied from the store for speed
  real cell_off [CELLS];
  real cell_bit [CELLS][MAX_BITS];
  real cell_tau [CELLS];

  function automatic void define(string name);
    names[defined] = name;
    defined++;
  endfunction

  function automatic void define_names();
    string band;

    define("vref");
    define("ru");
    define("cu");
    define("rt_units");
    define("ct_units");
    define("mirror_ratio");
    define("alpha");
    define("ramp_ratio");
    define("cmp_delay");
    define("vi_tau");
    define("rs");

    for (int k = 1; k <= 3; k++)
      for (int b = 0; b < 2; b++) begin
        band = b == 0 ? "4m" : "1m";
        define($sformatf("r_q%0d_%s", k, band));
        define($sformatf("rd_q%0d_%s", k, band));
      end

    for (int kind = 0; kind < CELLS; kind++) begin
      define({cell_name(kind), "_off"});
      for (int bit_index = 0; bit_index < cell_bits(kind); bit_index++)
        define($sformatf("%s_bit%0d", cell_name(kind), bit_index));
      define({cell_name(kind), "_tau"});
    end

    for (int k = 1; k <= 3; k++) begin
      define($sformatf("ota_q%0d_a0", k));
      define($sformatf("ota_q%0d_fu", k));
      define($sformatf("ota_q%0d_f2", k));
      define($sformatf("ota_q%0d_b3", k));
      define($sformatf("csum_q%0d", k));
    end

    if (defined != PARAMETERS) $fatal(1, "model defines %0d parameters, expected %0d", defined, PARAMETERS);
  endfunction

  function automatic int index_of(string name);
    for (int i = 0; i < PARAMETERS; i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  // Spread of one parameter under +r_scale and +c_scale
  function automatic real spread(string name);
    if (name == "ru" || name.substr(0, 1) == "r_" || name.substr(0, 2) == "rd_") return r_scale;
    if (name == "cu" || name.substr(0, 5) == "carray") return c_scale;
    return 1.0;
  endfunction

  function automatic real scale_plusarg(string name);
    string text;
    string rest;
    real   value;

    if (!$value$plusargs({name, "=%s"}, text)) return 1.0;
    if ($sscanf(text, "%g%s", value, rest) != 1 || value <= 0.0)
      $fatal(1, "+%s=%s is not a positive number", name, text);
    return value;
  endfunction

  // Parameter file, read once
  function automatic void load();
    string path;
    string line;
    string name;
    string text;
    string rest;
    real   value;
    int    file;
    int    fields;
    int    index;
    int    line_number;

    if (loaded) return;
    define_names();
    r_scale = scale_plusarg("r_scale");
    c_scale = scale_plusarg("c_scale");

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file: give +params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read parameter file %s", path);

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      name = "";
      text = "";
      rest = "";
      fields = $sscanf(line, "%s %s %s", name, text, rest);
      if (fields <= 0 || name == "" || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "%s:%0d: expected a name and a value: %s", path, line_number, line);

      index = index_of(name);
      if (index < 0) $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
      if (seen[index]) $fatal(1, "%s:%0d: parameter %s given twice", path, line_number, name);
      if ($sscanf(text, "%g%s", value, rest) != 1)
        $fatal(1, "%s:%0d: value of %s is not a number: %s", path, line_number, name, text);

      values[index] = value * spread(name);
      seen[index] = 1'b1;
    end
    $fclose(file);

    for (int i = 0; i < PARAMETERS; i++)
      if (!seen[i]) $fatal(1, "%s: parameter %s missing", path, names[i]);
    loaded = 1'b1;

    for (int kind = 0; kind < CELLS; kind++) begin
      cell_off[kind] = param({cell_name(kind), "_off"});
      for (int bit_index = 0; bit_index < cell_bits(kind); bit_index++)
        cell_bit[kind][bit_index] = param($sformatf("%s_bit%0d", cell_name(kind), bit_index));
      cell_tau[kind] = param({cell_name(kind), "_tau"});
    end
  endfunction

  function automatic real param(string name);
    int index;

    load();
    index = index_of(name);
    if (index < 0) $fatal(1, "model asks for unknown parameter %s", name);
    return values[index];
  endfunction

  // Array capacitance at a code
  function automatic real capacitance(int kind, int code);
    real total;

    load();
    total = cell_off[kind];
    for (int bit_index = 0; bit_index < cell_bits(kind); bit_index++)
      if (code[bit_index]) total += cell_bit[kind][bit_index];
    return total;
  endfunction

  function automatic real switch_tau(int kind);
    load();
    return cell_tau[kind];
  endfunction

  // Complex numbers as two real bit patterns. The operators take the halves apart themselves:
  // each function call costs about a microsecond in Icarus.
  typedef logic [127:0] complex_t;

  function automatic complex_t complex_of(real re, real im);
    return {$realtobits(re), $realtobits(im)};
  endfunction

  function automatic real re(complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function automatic real im(complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction

  function automatic complex_t real_of(real x);
    return {$realtobits(x), $realtobits(0.0)};
  endfunction

  function automatic complex_t plus(complex_t a, complex_t b);
    return {$realtobits($bitstoreal(a[127:64]) + $bitstoreal(b[127:64])),
            $realtobits($bitstoreal(a[63:0]) + $bitstoreal(b[63:0]))};
  endfunction

  function automatic complex_t minus(complex_t a, complex_t b);
    return {$realtobits($bitstoreal(a[127:64]) - $bitstoreal(b[127:64])),
            $realtobits($bitstoreal(a[63:0]) - $bitstoreal(b[63:0]))};
  endfunction

  function automatic complex_t negate(complex_t a);
    return {$realtobits(-$bitstoreal(a[127:64])), $realtobits(-$bitstoreal(a[63:0]))};
  endfunction

  function automatic complex_t scaled(complex_t a, real k);
    return {$realtobits(k * $bitstoreal(a[127:64])), $realtobits(k * $bitstoreal(a[63:0]))};
  endfunction

  function automatic complex_t times(complex_t a, complex_t b);
    real a_re;
    real a_im;
    real b_re;
    real b_im;

    a_re = $bitstoreal(a[127:64]);
    a_im = $bitstoreal(a[63:0]);
    b_re = $bitstoreal(b[127:64]);
    b_im = $bitstoreal(b[63:0]);
    return {$realtobits(a_re * b_re - a_im * b_im), $realtobits(a_re * b_im + a_im * b_re)};
  endfunction

  function automatic complex_t over(complex_t a, complex_t b);
    real a_re;
    real a_im;
    real b_re;
    real b_im;
    real norm;

    a_re = $bitstoreal(a[127:64]);
    a_im = $bitstoreal(a[63:0]);
    b_re = $bitstoreal(b[127:64]);
    b_im = $bitstoreal(b[63:0]);
    norm = b_re * b_re + b_im * b_im;
    if (norm == 0.0) $fatal(1, "complex division by zero");
    return {$realtobits((a_re * b_re + a_im * b_im) / norm), $realtobits((a_im * b_re - a_re * b_im) / norm)};
  endfunction

  function automatic complex_t conjugate(complex_t a);
    return {a[127:64], $realtobits(-$bitstoreal(a[63:0]))};
  endfunction

  function automatic real norm(complex_t a);
    return $bitstoreal(a[127:64]) * $bitstoreal(a[127:64]) + $bitstoreal(a[63:0]) * $bitstoreal(a[63:0]);
  endfunction

  function automatic real magnitude(complex_t a);
    return $sqrt(norm(a));
  endfunction

  // Linear solver, Gaussian elimination with partial pivoting
  localparam int ORDER = 3;

  typedef logic [ORDER - 1:0][127:0] vector_t;

  // Biquad phasors in a vector_t
  localparam int AT_INPUT = 0;
  localparam int AT_FIRST = 1;
  localparam int AT_SECOND = 2;
  typedef logic [ORDER - 1:0][ORDER - 1:0][127:0] matrix_t;

  function automatic vector_t solve_linear(matrix_t a, vector_t b);
    // Icarus indexes packed arrays only by constants here, so work on unpacked copies
    logic [ORDER * ORDER * 128 - 1:0] a_bits;
    logic [ORDER * 128 - 1:0]         b_bits;
    complex_t m [ORDER][ORDER];
    complex_t v [ORDER];
    complex_t x [ORDER];
    complex_t factor;
    complex_t swap;
    complex_t total;
    vector_t  result;
    int       pivot;

    a_bits = a;
    b_bits = b;
    for (int row = 0; row < ORDER; row++) begin
      for (int column = 0; column < ORDER; column++)
        m[row][column] = a_bits[(row * ORDER + column) * 128 +: 128];
      v[row] = b_bits[row * 128 +: 128];
    end

    for (int column = 0; column < ORDER; column++) begin
      pivot = column;
      for (int row = column + 1; row < ORDER; row++)
        if (norm(m[row][column]) > norm(m[pivot][column])) pivot = row;
      if (norm(m[pivot][column]) == 0.0) $fatal(1, "singular nodal matrix");

      if (pivot != column) begin
        for (int k = 0; k < ORDER; k++) begin
          swap = m[column][k];
          m[column][k] = m[pivot][k];
          m[pivot][k] = swap;
        end
        swap = v[column];
        v[column] = v[pivot];
        v[pivot] = swap;
      end

      for (int row = column + 1; row < ORDER; row++) begin
        if (norm(m[row][column]) == 0.0) continue;
        factor = over(m[row][column], m[column][column]);
        for (int k = column; k < ORDER; k++)
          m[row][k] = minus(m[row][k], times(factor, m[column][k]));
        v[row] = minus(v[row], times(factor, v[column]));
      end
    end

    for (int row = ORDER - 1; row >= 0; row--) begin
      total = v[row];
      for (int k = row + 1; k < ORDER; k++)
        total = minus(total, times(m[row][k], x[k]));
      x[row] = over(total, m[row][row]);
    end

    for (int row = 0; row < ORDER; row++) b_bits[row * 128 +: 128] = x[row];
    result = b_bits;
    return result;
  endfunction

endpackage

`endif
