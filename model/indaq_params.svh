// Reader of the model parameter file, included in the body of each block so that
// every instance holds its own copy. Icarus 13 mis-indexes array members of classes,
// so the tables are module arrays.

localparam int PAR_BANDS = 32;
localparam int PAR_CODES = 32;
localparam int PAR_GRID = 64;
localparam int PAR_TOKENS = PAR_GRID + 4;

real par_vdd, par_rscale, par_cscale;
real par_filter_r, par_filter_c1, par_filter_c2;
real par_pfd_reset, par_quad_delay, par_fb_delay;
// net charge a reference cycle into vctrl at zero phase error, either sign
real par_pump_charge;
// vctrl window detector thresholds at the file's vdd; the upper one keeps its distance from vdd
real par_window_low, par_window_high;
int par_ring_n;
real par_ring_v[0:PAR_GRID-1];
real par_ring_f[0:PAR_BANDS-1][0:PAR_GRID-1];
int par_pump_n;
real par_pump_v[0:PAR_GRID-1];
// measured codes in rising order
int par_codes;
int par_code[0:PAR_CODES-1];
real par_up[0:PAR_CODES-1][0:PAR_GRID-1];
real par_dn[0:PAR_CODES-1][0:PAR_GRID-1];
bit par_loaded = 0;

string par_file;
int par_lineno;
string par_line;
int par_ntok;
int par_tb[0:PAR_TOKENS-1];
int par_te[0:PAR_TOKENS-1];

function automatic string params_path(string given);
  string path;
  if ($value$plusargs("params=%s", path)) return path;
  if (given == "") $fatal(1, "indaq params: no parameter file (give the PARAMS parameter or +params=FILE)");
  return given;
endfunction

task automatic par_fail(string why);
  if (par_lineno > 0) $fatal(1, "indaq params: %s line %0d: %s", par_file, par_lineno, why);
  $fatal(1, "indaq params: %s: %s", par_file, why);
endtask

task automatic par_split(string s);
  int i, start;
  par_line = s;
  par_ntok = 0;
  start = -1;
  for (i = 0; i <= s.len(); i++) begin
    // Icarus reads "\r" as "r", so the carriage return is given by its code
    if (i == s.len() || s[i] == " " || s[i] == "\t" || s[i] == "\n" || s[i] == 8'd13) begin
      if (start >= 0) begin
        if (par_ntok == PAR_TOKENS) par_fail("too many fields");
        par_tb[par_ntok] = start;
        par_te[par_ntok] = i - 1;
        par_ntok++;
        start = -1;
      end
    end else if (start < 0) start = i;
  end
endtask

function automatic string par_tok(int k);
  return par_line.substr(par_tb[k], par_te[k]);
endfunction

task automatic par_num(int k, output real x);
  string t;
  int i, digits;
  byte c;
  if (k >= par_ntok) par_fail("too few values");
  t = par_tok(k);
  digits = 0;
  for (i = 0; i < t.len(); i++) begin
    c = t[i];
    if (c >= "0" && c <= "9") digits++;
    else if (!(c == "." || c == "e" || c == "E" || c == "+" || c == "-")) par_fail({"not a number: ", t});
  end
  if (digits == 0) par_fail({"not a number: ", t});
  x = t.atoreal();
endtask

task automatic par_int(int k, int lo, int hi, output int n);
  real x;
  par_num(k, x);
  n = $rtoi(x);
  if (real'(n) != x || n < lo || n > hi) par_fail($sformatf("%s is not an integer from %0d to %0d", par_tok(k), lo, hi));
endtask

task automatic par_count(int want);
  if (par_ntok != want) par_fail($sformatf("%0d values where %0d are due", par_ntok - 1, want - 1));
endtask

localparam int PAR_KEYS = 14;

function automatic string par_key_name(int idx);
  case (idx)
    0: return "vdd";
    1: return "rscale";
    2: return "cscale";
    3: return "ring_vctrl";
    4: return "pump_vctrl";
    5: return "filter_r";
    6: return "filter_c1";
    7: return "filter_c2";
    8: return "pfd_reset";
    9: return "quad_delay";
    10: return "fb_delay";
    11: return "pump_charge";
    12: return "window_low";
    default: return "window_high";
  endcase
endfunction

function automatic int par_key(string key);
  for (int i = 0; i < PAR_KEYS; i++)
    if (key == par_key_name(i)) return i;
  return -1;
endfunction

// Icarus 13 mis-indexes arrays local to automatic tasks, so the reader's state is static
bit par_seen[0:PAR_KEYS-1];
bit par_band_seen[0:PAR_BANDS-1];
bit par_up_seen[0:PAR_CODES-1];
bit par_dn_seen[0:PAR_CODES-1];

task params_read(string path);
  int fd, n, code, i, k, idx;
  string key, line;
  real x;
  par_file = path;
  par_lineno = 0;
  fd = $fopen(path, "r");
  if (fd == 0) $fatal(1, "indaq params: cannot open %s", path);
  for (i = 0; i < PAR_BANDS; i++) par_band_seen[i] = 0;
  for (i = 0; i < PAR_CODES; i++) begin par_up_seen[i] = 0; par_dn_seen[i] = 0; end
  for (i = 0; i < PAR_KEYS; i++) par_seen[i] = 0;
  par_ring_n = 0;
  par_pump_n = 0;
  while ($fgets(line, fd)) begin
    par_lineno++;
    par_split(line);
    if (par_ntok == 0) continue;
    key = par_tok(0);
    if (key[0] == "#") continue;
    if (key == "ring_band" || key == "pump_up" || key == "pump_dn") begin
      par_int(1, 0, key == "ring_band" ? PAR_BANDS - 1 : PAR_CODES - 1, code);
      if (key == "ring_band") begin
        if (par_ring_n == 0) par_fail("ring_band before ring_vctrl");
        if (par_band_seen[code]) par_fail($sformatf("band %0d given twice", code));
        par_count(par_ring_n + 2);
        for (k = 0; k < par_ring_n; k++) begin
          par_num(k + 2, x);
          if (x <= 0.0) par_fail($sformatf("band %0d: frequency %g Hz", code, x));
          par_ring_f[code][k] = x;
        end
        par_band_seen[code] = 1;
      end else begin
        if (par_pump_n == 0) par_fail({key, " before pump_vctrl"});
        if ((key == "pump_up" && par_up_seen[code]) || (key == "pump_dn" && par_dn_seen[code]))
          par_fail($sformatf("%s code %0d given twice", key, code));
        par_count(par_pump_n + 2);
        for (k = 0; k < par_pump_n; k++) begin
          par_num(k + 2, x);
          if (x < 0.0) par_fail($sformatf("%s code %0d: current %g A", key, code, x));
          if (key == "pump_up") par_up[code][k] = x;
          else par_dn[code][k] = x;
        end
        if (key == "pump_up") par_up_seen[code] = 1;
        else par_dn_seen[code] = 1;
      end
      continue;
    end
    idx = par_key(key);
    if (idx < 0) par_fail({"unknown key ", key});
    if (par_seen[idx]) par_fail({key, " given twice"});
    par_seen[idx] = 1;
    if (key == "ring_vctrl" || key == "pump_vctrl") begin
      par_int(1, 2, PAR_GRID, n);
      par_count(n + 2);
      for (k = 0; k < n; k++) begin
        par_num(k + 2, x);
        if (key == "ring_vctrl") par_ring_v[k] = x;
        else par_pump_v[k] = x;
      end
      for (k = 1; k < n; k++)
        if ((key == "ring_vctrl" && par_ring_v[k] <= par_ring_v[k-1]) ||
            (key == "pump_vctrl" && par_pump_v[k] <= par_pump_v[k-1])) par_fail({key, " does not rise"});
      if (key == "ring_vctrl") par_ring_n = n;
      else par_pump_n = n;
      continue;
    end
    par_count(2);
    par_num(1, x);
    if (key == "pump_charge") begin
      if (x > 10e-15 || x < -10e-15) par_fail("pump_charge beyond 10 fC a cycle");
      par_pump_charge = x;
      continue;
    end
    if (x <= 0.0 && key != "quad_delay" && key != "fb_delay") par_fail({key, " must be positive"});
    if (x < 0.0) par_fail({key, " must not be negative"});
    case (idx)
      0: par_vdd = x;
      1: par_rscale = x;
      2: par_cscale = x;
      5: par_filter_r = x;
      6: par_filter_c1 = x;
      7: par_filter_c2 = x;
      8: par_pfd_reset = x;
      9: par_quad_delay = x;
      12: par_window_low = x;
      13: par_window_high = x;
      default: par_fb_delay = x;
    endcase
  end
  $fclose(fd);
  par_lineno = 0;
  for (i = 0; i < PAR_KEYS; i++)
    if (!par_seen[i]) par_fail({"missing key ", par_key_name(i)});
  if (par_window_low >= par_window_high || par_window_high >= par_vdd)
    par_fail($sformatf("window_low %g V and window_high %g V do not lie in order below vdd %g V",
                       par_window_low, par_window_high, par_vdd));
  for (i = 0; i < PAR_BANDS; i++)
    if (!par_band_seen[i]) par_fail($sformatf("band %0d missing from the ring table", i));
  par_codes = 0;
  for (code = 0; code < PAR_CODES; code++) begin
    if (par_up_seen[code] != par_dn_seen[code]) par_fail($sformatf("pump code %0d has only one of pump_up and pump_dn", code));
    if (!par_up_seen[code]) continue;
    par_code[par_codes] = code;
    par_codes++;
  end
  if (!par_up_seen[0] || !par_up_seen[PAR_CODES-1]) par_fail("the pump table lacks code 0 or code 31");
  par_loaded = 1;
endtask

// linear on the grid; the end values hold outside it
function real ring_hz(int b, real v);
  int k;
  if (v <= par_ring_v[0]) return par_ring_f[b][0];
  if (v >= par_ring_v[par_ring_n-1]) return par_ring_f[b][par_ring_n-1];
  k = 1;
  while (par_ring_v[k] < v) k++;
  return par_ring_f[b][k-1] + (par_ring_f[b][k] - par_ring_f[b][k-1]) *
         (v - par_ring_v[k-1]) / (par_ring_v[k] - par_ring_v[k-1]);
endfunction

function real pump_row(bit is_up, int j, real v);
  int k;
  real a, b;
  if (v <= par_pump_v[0]) k = 1;
  else if (v >= par_pump_v[par_pump_n-1]) k = par_pump_n - 1;
  else begin
    k = 1;
    while (par_pump_v[k] < v) k++;
  end
  a = is_up ? par_up[par_code[j]][k-1] : par_dn[par_code[j]][k-1];
  b = is_up ? par_up[par_code[j]][k] : par_dn[par_code[j]][k];
  if (v <= par_pump_v[0]) return a;
  if (v >= par_pump_v[par_pump_n-1]) return b;
  return a + (b - a) * (v - par_pump_v[k-1]) / (par_pump_v[k] - par_pump_v[k-1]);
endfunction

// up (source) or down (sink) current in A on the pump grid, linear in code between measured codes
function real pump_a(bit is_up, int code, real v);
  int j;
  real a, b;
  j = 1;
  while (j < par_codes - 1 && par_code[j] < code) j++;
  a = pump_row(is_up, j - 1, v);
  b = pump_row(is_up, j, v);
  return a + (b - a) * real'(code - par_code[j-1]) / real'(par_code[j] - par_code[j-1]);
endfunction
