// Records are "name index value", one a line; '#' starts a comment line.
// A scalar has index 0. A name is read at most once per index, and an unknown
// name, a short line or an index out of range stops the run.

localparam int CODES = 16;
localparam int PAIRS = 64;
localparam int BASIS = 12;
localparam int MAX_POINTS = 32;
localparam int NAMES = 34;
localparam int WIDEST = 64;

real clk_period_s;
real vdd_v;
real vref_v;
real icp_a;
real cint_f;
real reset_pulse_s;
real start_cycles;
real ring_freq_hz;
real latch_offset_v;
real latch_sigma_v;
real jitter_period_s [MAX_POINTS];
real screen_threshold_v;
real eval_clk;
real trim_clk;
real screen_clk;
real instances;
real seed;
real enrol_point;
real trim_code;
real edge_charge_c;
real pump_sigma;
real pump_slope_sigma;
real ber_instances;
real pump_mismatch [CODES];
real pair_dfdf [PAIRS];
real freq_coef [BASIS];
real weight_a_coef [BASIS];
real weight_b_coef [BASIS];
real point_temp [MAX_POINTS];
real point_vdd [MAX_POINTS];
real check_temp [MAX_POINTS];
real check_vdd [MAX_POINTS];
real flicker_dfdf [MAX_POINTS];

// one flag a name and index, so a repeated or missing record is caught
bit given [NAMES][WIDEST];

function automatic int name_id(string name);
  if (name == "clk_period_s") return 0;
  if (name == "vdd_v") return 1;
  if (name == "vref_v") return 2;
  if (name == "icp_a") return 3;
  if (name == "cint_f") return 4;
  if (name == "reset_pulse_s") return 5;
  if (name == "start_cycles") return 7;
  if (name == "ring_freq_hz") return 8;
  if (name == "latch_offset_v") return 9;
  if (name == "latch_sigma_v") return 10;
  if (name == "jitter_period_s") return 11;
  if (name == "screen_threshold_v") return 12;
  if (name == "eval_clk") return 13;
  if (name == "trim_clk") return 14;
  if (name == "screen_clk") return 15;
  if (name == "instances") return 16;
  if (name == "seed") return 17;
  if (name == "enrol_point") return 18;
  if (name == "pump_mismatch") return 19;
  if (name == "pair_dfdf") return 20;
  if (name == "freq_coef") return 21;
  if (name == "weight_a_coef") return 22;
  if (name == "weight_b_coef") return 23;
  if (name == "point_temp") return 24;
  if (name == "point_vdd") return 25;
  if (name == "check_temp") return 26;
  if (name == "check_vdd") return 27;
  if (name == "trim_code") return 28;
  if (name == "edge_charge_c") return 29;
  if (name == "pump_sigma") return 30;
  if (name == "pump_slope_sigma") return 31;
  if (name == "ber_instances") return 32;
  if (name == "flicker_dfdf") return 33;
  return -1;
endfunction

function automatic int span(int id);
  case (id)
    11: return MAX_POINTS;
    19: return CODES;
    20: return PAIRS;
    21: return BASIS;
    22: return BASIS;
    23: return BASIS;
    24: return MAX_POINTS;
    25: return MAX_POINTS;
    26: return MAX_POINTS;
    27: return MAX_POINTS;
    33: return MAX_POINTS;
    default: return (id < 0) ? 0 : 1;
  endcase
endfunction

task automatic store(int id, int index, real value);
  case (id)
    0: clk_period_s = value;
    1: vdd_v = value;
    2: vref_v = value;
    3: icp_a = value;
    4: cint_f = value;
    5: reset_pulse_s = value;
    7: start_cycles = value;
    8: ring_freq_hz = value;
    9: latch_offset_v = value;
    10: latch_sigma_v = value;
    11: jitter_period_s[index] = value;
    12: screen_threshold_v = value;
    13: eval_clk = value;
    14: trim_clk = value;
    15: screen_clk = value;
    16: instances = value;
    17: seed = value;
    18: enrol_point = value;
    19: pump_mismatch[index] = value;
    20: pair_dfdf[index] = value;
    21: freq_coef[index] = value;
    22: weight_a_coef[index] = value;
    23: weight_b_coef[index] = value;
    24: point_temp[index] = value;
    25: point_vdd[index] = value;
    26: check_temp[index] = value;
    27: check_vdd[index] = value;
    28: trim_code = value;
    29: edge_charge_c = value;
    30: pump_sigma = value;
    31: pump_slope_sigma = value;
    32: ber_instances = value;
    33: flicker_dfdf[index] = value;
  endcase
endtask

task automatic read_params(string path);
  int fd;
  int count;
  int number;
  int index;
  int id;
  real value;
  string line;
  string name;
  string rest;

  fd = $fopen(path, "r");
  if (fd == 0) $fatal(1, "parameter file %s cannot be opened", path);
  number = 0;
  while ($fgets(line, fd) > 0) begin
    number++;
    name = "";
    count = $sscanf(line, "%s %d %f %s", name, index, value, rest);
    if (count <= 0 || name == "" || name.substr(0, 0) == "#") continue;
    if (count != 3) $fatal(1, "%s:%0d: expected 'name index value': %s", path, number, line);
    id = name_id(name);
    if (id < 0) $fatal(1, "%s:%0d: unknown name %s", path, number, name);
    if (index < 0 || index >= span(id))
      $fatal(1, "%s:%0d: index %0d of %s out of range", path, number, index, name);
    if (value != value) $fatal(1, "%s:%0d: %s is not a number", path, number, name);
    if (given[id][index]) $fatal(1, "%s:%0d: %s %0d given twice", path, number, name, index);
    given[id][index] = 1'b1;
    store(id, index, value);
  end
  $fclose(fd);
endtask

// the first count records of a name, or the run stops
task automatic require(string path, string name, int count);
  int id;
  id = name_id(name);
  if (id < 0) $fatal(1, "no parameter named %s", name);
  for (int i = 0; i < count; i++)
    if (!given[id][i]) $fatal(1, "%s: %s %0d is missing", path, name, i);
endtask

function automatic string plusarg_path();
  string path;
  if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE given");
  return path;
endfunction
