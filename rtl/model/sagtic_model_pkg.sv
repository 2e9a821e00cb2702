`timescale 1ps/1fs

package sagtic_model_pkg;

  // one "name value" line of the file given by +params=
  // static, since Icarus mishandles string locals of an automatic function
  function real parameter_value(input string name);
    string path, line, key;
    real   value;
    int    handle, fields;
    parameter_value = 0.0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no +params= file");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "cannot open %s", path);
    while ($fgets(line, handle)) begin
      fields = $sscanf(line, "%s %f", key, value);
      if (fields == 2 && key == name) begin
        $fclose(handle);
        return value;
      end
    end
    $fclose(handle);
    $fatal(1, "%s has no %s", path, name);
  endfunction

  // v(t) = a + b*s + c0*exp(-s/tau0) + c1*exp(-s/tau1) + c2*exp(-s/tau2), s = t - t0
  function real trajectory(input real t, input real t0, input real a, input real b,
                                     input real c0, input real tau0, input real c1, input real tau1,
                                     input real c2, input real tau2);
    real s;
    s = t - t0;
    return a + b * s + c0 * $exp(-s / tau0) + c1 * $exp(-s / tau1) + c2 * $exp(-s / tau2);
  endfunction

endpackage
