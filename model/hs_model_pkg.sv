// Parameter file, characterisation tables and PRBS7 shared by the slice's real-number models.
`timescale 1ps/1fs
package hs_model_pkg;

  localparam real UI = 125.0;                   // ps
  localparam real WORD = 16.0 * UI;
  localparam real SECOND = 1.0e12;              // ps in a second

  real   number [string];
  string text [string];
  string folder = ".";
  bit    loaded = 1'b0;

  // PARAMETER FILE
  // One `name value` pair a line in SI units. A value that is not a number names a table file
  // in the parameter file's own folder.
  function automatic void load();
    string path, line, name, value;
    int    handle, slash;
    real   parsed;

    if (loaded) return;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "hs_model: no +params=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "hs_model: cannot open the parameter file %s", path);
    slash = -1;
    for (int i = 0; i < path.len(); i++)
      if (path[i] == "/") slash = i;
    if (slash >= 0) folder = path.substr(0, slash - 1);

    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %s", name, value) != 2)
        $fatal(1, "hs_model: unparsed line in %s: %s", path, line);
      if ($sscanf(value, "%f", parsed) == 1 && (value[0] inside {"-", "+", "."} || (value[0] >= "0" && value[0] <= "9")))
        number[name] = parsed;
      else
        text[name] = value;
    end
    $fclose(handle);
    loaded = 1'b1;
  endfunction

  function automatic real get(string name);
    load();
    if (!number.exists(name))
      $fatal(1, "hs_model: parameter %s missing from the parameter file", name);
    return number[name];
  endfunction

  // times in the parameter file are seconds, the models work in ps
  function automatic real ps(string name);
    return get(name) * SECOND;
  endfunction

  function automatic real indexed(string name, int index);
    return get($sformatf("%s_%0d", name, index));
  endfunction

  // TABLES
  // A table file holds one value a line after its comment lines; samples are table_step apart.
  typedef real samples_t [$];

  function automatic samples_t read_table(string name);
    samples_t values;
    string path, line;
    int    handle;
    real   value;

    load();
    if (!text.exists(name))
      $fatal(1, "hs_model: table %s missing from the parameter file", name);
    path = {folder, "/", text[name]};
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "hs_model: cannot open table %s", path);
    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%f", value) != 1)
        $fatal(1, "hs_model: unparsed line in %s: %s", path, line);
      values.push_back(value);
    end
    $fclose(handle);
    if (values.size() < 2)
      $fatal(1, "hs_model: table %s has %0d samples", path, values.size());
    return values;
  endfunction

  function automatic real sample(const ref real values[$], real step, real at);
    real position, fraction;
    int  index;

    if (at <= 0.0) return values[0];
    position = at / step;
    index = int'($floor(position));
    if (index >= values.size() - 1) return values[values.size() - 1];
    fraction = position - index;
    return values[index] + fraction * (values[index + 1] - values[index]);
  endfunction

  // PRBS7
  // x^7 + x^6 + 1: the oldest state bit is sent, the new bit is s6 ^ s5, as hs_prbs7_gen.
  function automatic void prbs7(logic [6:0] seed, int count, ref bit bits[$]);
    logic [6:0] state;
    state = seed;
    bits.delete();
    for (int i = 0; i < count; i++) begin
      bits.push_back(state[6]);
      state = {state[5:0], state[6] ^ state[5]};
    end
  endfunction

endpackage
