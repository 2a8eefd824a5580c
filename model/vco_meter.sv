`timescale 1ps / 1fs

// frequency of a real waveform from its rising zero crossings
module vco_meter (
  input real signal
);
  real previous_value = 0.0;
  real previous_time = 0.0;
  real first_crossing, last_crossing;
  int crossings = 0;
  bit counting = 1'b0;

  always @(signal) begin
    if (counting && previous_value < 0.0 && signal >= 0.0) begin
      last_crossing = previous_time + ($realtime - previous_time) * (0.0 - previous_value) / (signal - previous_value);
      if (crossings == 0)
        first_crossing = last_crossing;
      crossings++;
    end
    previous_value = signal;
    previous_time = $realtime;
  end

  // counts over a window given in ps; returns Hz, or 0 with fewer than three crossings
  task automatic measure(input real window_ps, output real hertz);
    crossings = 0;
    counting = 1'b1;
    #(window_ps);
    counting = 1'b0;
    hertz = crossings < 3 ? 0.0 : (crossings - 1) / ((last_crossing - first_crossing) * 1.0e-12);
  endtask
endmodule
