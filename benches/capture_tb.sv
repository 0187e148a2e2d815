`timescale 1ps / 1ps

module capture_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic [7:0] d;
  logic [7:0] code;
  logic stable;

  capture dut (.clk(clk), .rst_n(rst_n), .d(d), .code(code), .stable(stable));

  string stimulus;
  string samples;
  time period;
  time phase;
  longint clocks;
  integer output_file;
  longint written = 0;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("samples=%s", samples)
        || !$value$plusargs("period=%d", period) || !$value$plusargs("phase=%d", phase)
        || !$value$plusargs("clocks=%d", clocks))
      $fatal(1, "plusargs stimulus, samples, period, phase and clocks are required");
    output_file = $fopen(samples, "w");
    if (output_file == 0)
      $fatal(1, "cannot write %s", samples);
  end

  // first rising edge at phase, outputs sampled at every falling edge
  initial begin
    #(phase);
    repeat (clocks) begin
      clk = 1'b1;
      #(period / 2);
      clk = 1'b0;
      #(period - period / 2);
    end
    $fwrite(output_file, "done %0d\n", written);
    $fclose(output_file);
    $finish;
  end

  always @(negedge clk) begin
    $fwrite(output_file, "c %0d %b %b %b\n", $time, rst_n, code, stable);
    written++;
  end

  // a sample just after each assertion shows that reset acts without a clock edge
  always @(negedge rst_n) begin
    #1;
    $fwrite(output_file, "r %0d %b %b %b\n", $time, rst_n, code, stable);
    written++;
  end

  // each stimulus line is a time in ps, 0 for d or 1 for rst_n, and a binary value that may hold x or z
  initial begin
    integer input_file;
    time at;
    integer signal;
    logic [7:0] value;
    input_file = $fopen(stimulus, "r");
    if (input_file == 0)
      $fatal(1, "cannot read %s", stimulus);
    while ($fscanf(input_file, "%d %d %b\n", at, signal, value) == 3) begin
      if (at < $time)
        $fatal(1, "stimulus out of order at %0d", at);
      #(at - $time);
      if (signal == 0)
        d = value;
      else
        rst_n = value[0];
    end
    if (!$feof(input_file))
      $fatal(1, "garbled stimulus line after %0d", at);
    $fclose(input_file);
  end

endmodule
