`timescale 1ps / 1fs

// runs the fitted model at the points of model_points.txt (kind band vtune)
module vco_model_run;
  logic en = 1'b0;
  logic aac = 1'b1;
  logic [2:0] band = 3'b000;
  real vtune = 0.9;
  real vdd = vco_fit::VDD_FIT;
  real outp, outn, amplitude, frequency, control, differential;

  // a 200 ps envelope step reads the same frequencies as 50 ps and runs four times faster
  // the compared points are settled ones, so the loop may settle sixteen times faster;
  // at four times it was still walking down from its ceiling at band 0 after 3 us
  vco #(.UPDATE_PS(200.0), .RATE_SCALE(16.0)) dut (.en, .aac, .band, .vtune, .vdd, .outp, .outn, .amplitude, .frequency, .control);
  assign differential = outp - outn;
  vco_meter meter (.signal(differential));

  int file, fields, code;
  string kind;
  real tune, hertz;

  initial begin
    file = $fopen("model_points.txt", "r");
    if (file == 0)
      $fatal(1, "cannot open model_points.txt");

    // bias delay, growth and the loop walking down from its ceiling
    en = 1'b1;
    #(3000000);

    while (!$feof(file)) begin
      fields = $fscanf(file, " %s %d %f ", kind, code, tune);
      if (fields != 3)
        $fatal(1, "model_points.txt: unreadable line after %0d fields", fields);
      // a new band moves the tail that the loop must find
      if (band != code) begin
        band = code;
        vtune = tune;
        #(1200000);
      end else begin
        vtune = tune;
        #(20000);
      end
      meter.measure(kind == "compare" ? 10000.0 : 5000.0, hertz);
      $display("point %s %0d %.4f %.7e %.5e %.5e", kind, code, tune, hertz, amplitude, control);
    end
    $fclose(file);
    $finish;
  end
endmodule
