`timescale 1ps/1fs
package fits_pkg;

  localparam int MAX_NAMES = 64;
  localparam int MAX_VALUES = 40;
  localparam int BANDS = 32;
  localparam int CODES = 16;

  string names [0:MAX_NAMES-1];
  real values [0:MAX_NAMES-1][0:MAX_VALUES-1];
  int counts [0:MAX_NAMES-1];
  int used = 0;
  bit loaded = 0;
  string source = "";

  function automatic void fail(input string what);
    $display("ERROR fits %s: %s", source, what);
    $fatal(1, "fits file rejected");
  endfunction

  function automatic string scalar_name(input int index);
    case (index)
      0: return "vdd_v";
      1: return "window_low_v";
      2: return "window_high_v";
      3: return "pfd_reset_s";
      4: return "lockwin_lead_s";
      5: return "lockwin_lag_s";
      6: return "pump_leak_a";
      7: return "filter_r_ohm";
      8: return "filter_c1_f";
      9: return "filter_c2_f";
      10: return "idle_c_f";
      11: return "preset_current_a";
      12: return "wake_latency_s";
      13: return "bias_settle_us";
      14: return "bias_start_settle_us";
      default: return "";
    endcase
  endfunction

  function automatic string band_name(input int band);
    return $sformatf("osc_band_%0d_hz", band);
  endfunction

  // 0 asks for the grid's length, -1 marks an unknown name
  function automatic int expected_count(input string name);
    for (int index = 0; scalar_name(index) != ""; index++)
      if (scalar_name(index) == name) return 1;
    if (name == "icp_up_a" || name == "icp_down_a") return CODES;
    // clear delay of late, carried by the fits files but not read by this model
    if (name == "lockwin_clear_s") return 1;
    if (name == "osc_grid_v") return 0;
    for (int band = 0; band < BANDS; band++)
      if (band_name(band) == name) return 0;
    return -1;
  endfunction

  function automatic int find(input string name);
    for (int index = 0; index < used; index++)
      if (names[index] == name) return index;
    return -1;
  endfunction

  function automatic bit is_space(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic bit is_digit(input byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_name(input string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "a" && text[i] <= "z") || is_digit(text[i]) || text[i] == "_")) return 0;
    return 1;
  endfunction

  // strict decimal number, so that 1.2x or 3e is refused rather than read as a prefix
  function automatic bit is_number(input string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic void read_line(input string line, input int number);
    int stop;
    int equal = -1;
    int start;
    int index;
    string name;
    string token;

    stop = line.len();
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") begin stop = i; break; end
    while (stop > 0 && is_space(line[stop - 1])) stop--;
    start = 0;
    while (start < stop && is_space(line[start])) start++;
    if (start == stop) return;

    for (int i = start; i < stop; i++)
      if (line[i] == "=") begin equal = i; break; end
    if (equal < 0) fail($sformatf("line %0d has no '='", number));
    index = equal;
    while (index > start && is_space(line[index - 1])) index--;
    name = "";
    if (index > start) name = line.substr(start, index - 1);
    if (!is_name(name)) fail($sformatf("line %0d: bad name '%s'", number, name));
    if (expected_count(name) < 0) fail($sformatf("line %0d: unknown name %s", number, name));
    if (find(name) >= 0) fail($sformatf("line %0d: %s given twice", number, name));
    if (used == MAX_NAMES) fail("too many names");

    names[used] = name;
    counts[used] = 0;
    index = equal + 1;
    while (index < stop) begin
      while (index < stop && is_space(line[index])) index++;
      if (index == stop) break;
      start = index;
      while (index < stop && !is_space(line[index])) index++;
      token = line.substr(start, index - 1);
      if (!is_number(token)) fail($sformatf("line %0d: %s has a bad value '%s'", number, name, token));
      if (counts[used] == MAX_VALUES) fail($sformatf("line %0d: %s has too many values", number, name));
      values[used][counts[used]] = token.atoreal();
      counts[used]++;
    end
    if (counts[used] == 0) fail($sformatf("line %0d: %s has no value", number, name));
    used++;
  endfunction

  function automatic void check_all();
    int grid;
    int index;
    string name;

    for (int i = 0; scalar_name(i) != ""; i++) begin
      name = scalar_name(i);
      index = find(name);
      if (index < 0) fail($sformatf("%s is missing", name));
      if (counts[index] != 1) fail($sformatf("%s needs one value, has %0d", name, counts[index]));
    end
    foreach (names[i]) begin
      if (i >= used) break;
      if (expected_count(names[i]) == CODES && counts[i] != CODES)
        fail($sformatf("%s needs %0d values, has %0d", names[i], CODES, counts[i]));
    end
    if (find("icp_up_a") < 0 || find("icp_down_a") < 0) fail("icp_up_a and icp_down_a are both needed");

    grid = find("osc_grid_v");
    if (grid < 0) fail("osc_grid_v is missing");
    if (counts[grid] < 2) fail("osc_grid_v needs at least two voltages");
    for (int i = 1; i < counts[grid]; i++)
      if (values[grid][i] <= values[grid][i - 1]) fail("osc_grid_v must rise strictly");
    for (int band = 0; band < BANDS; band++) begin
      index = find(band_name(band));
      if (index < 0) fail($sformatf("%s is missing", band_name(band)));
      if (counts[index] != counts[grid])
        fail($sformatf("%s has %0d values for %0d grid voltages", band_name(band), counts[index],
                       counts[grid]));
    end
  endfunction

  function automatic void load();
    int handle;
    int number = 0;
    string line;

    if (loaded) return;
    loaded = 1;
    if (!$value$plusargs("fits=%s", source)) begin
      source = "(none)";
      fail("no +fits=PATH given");
    end
    handle = $fopen(source, "r");
    if (handle == 0) fail("cannot open");
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      number++;
      read_line(line, number);
    end
    $fclose(handle);
    if (number == 0) fail("empty file");
    check_all();
  endfunction

  function automatic real value(input string name);
    int index;
    load();
    index = find(name);
    if (index < 0 || counts[index] != 1) fail($sformatf("no scalar %s", name));
    return values[index][0];
  endfunction

  function automatic int count(input string name);
    int index;
    load();
    index = find(name);
    if (index < 0) fail($sformatf("no list %s", name));
    return counts[index];
  endfunction

  function automatic real item(input string name, input int position);
    int index;
    load();
    index = find(name);
    if (index < 0 || position < 0 || position >= counts[index])
      fail($sformatf("no item %0d of %s", position, name));
    return values[index][position];
  endfunction

endpackage
