// Reader of the model's parameter file, one name and value a line.
`timescale 1ns / 1ps

package model_params;

  // Every call reads the whole file, so that a garbled line anywhere fails
  // whichever block asks first.
  task automatic lookup(input string path, input string name, output real value);
    int    handle;
    int    line_number;
    int    fields;
    bit    found;
    string line;
    string key;
    string extra;
    real   number;

    found = 0;
    line_number = 0;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "model: can't open the parameter file %s", path);

    while ($fgets(line, handle)) begin
      line_number++;
      key = "";
      fields = $sscanf(line, "%s %g %s", key, number, extra);
      if (fields <= 0 || key.len() == 0) continue;
      if (key.substr(0, 0) == "#") continue;
      if (fields != 2)
        $fatal(1, "model: %s:%0d: not a 'name value' line: %s", path, line_number, line);
      if (key == name) begin
        value = number;
        found = 1;
      end
    end
    $fclose(handle);

    if (!found) $fatal(1, "model: %s has no parameter %s", path, name);
  endtask

  function automatic int plusarg_seed();
    int seed;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    return seed;
  endfunction

endpackage
