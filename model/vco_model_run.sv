`timescale 1ps / 1fs

// runs the fitted model at the points of model_points.txt (kind band vtune)
module vco_model_run;
  logic en = 1'b0;
  logic [2:0] band = 3'b000;
  real vtune = 0.9;
  real vdd = vco_fit::VDD_FIT;
  real outp, outn, amplitude, frequency, differential;

  vco dut (.en, .band, .vtune, .vdd, .outp, .outn, .amplitude, .frequency);
  assign differential = outp - outn;
  vco_meter meter (.signal(differential));

  int file, fields, code;
  string kind;
  real tune, hertz;

  initial begin
    file = $fopen("model_points.txt", "r");
    if (file == 0)
      $fatal(1, "cannot open model_points.txt");

    // bias delay and growth
    en = 1'b1;
    #(400000);

    while (!$feof(file)) begin
      fields = $fscanf(file, " %s %d %f ", kind, code, tune);
      if (fields != 3)
        $fatal(1, "model_points.txt: unreadable line after %0d fields", fields);
      band = code;
      vtune = tune;
      #(20000);
      meter.measure(kind == "compare" ? 10000.0 : 5000.0, hertz);
      $display("point %s %0d %.4f %.7e %.5e", kind, code, tune, hertz, amplitude);
    end
    $fclose(file);
    $finish;
  end
endmodule
