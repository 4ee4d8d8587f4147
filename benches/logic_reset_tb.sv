// ----------------------------------------------------------------------
// logic_reset_tb.sv  band select outputs after reset with unknown inputs
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module logic_reset_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'bx;
  logic [4:0]        channel = 'x;
  logic              load = 1'bx;
  logic [1:0]        band = 'x;
  logic signed [4:0] offset = 'x;
  logic [3:0]        code;
  logic [7:0]        vtune_target;
  logic              valid;
  logic              unreachable;

  rostank_band_select dut (
    .clk, .rst_n, .channel, .load, .band, .offset,
    .code, .vtune_target, .valid, .unreachable
  );

  always #5 clk = ~clk;

  int unknown_bits = 0;
  int samples = 0;

  // x or z bits of every output, counted once per sample
  task automatic count_unknown(input string when);
    logic [13:0] outputs;
    int          found;
    outputs = {code, vtune_target, valid, unreachable};
    found   = 0;
    foreach (outputs[index])
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        found++;
    if (found > 0)
      $display("%0d unknown output bits %s: code %b vtune_target %b valid %b unreachable %b",
               found, when, code, vtune_target, valid, unreachable);
    unknown_bits += found;
    samples++;
  endtask

  initial begin
    // reset while every other input is unknown and the clock runs
    #12 rst_n = 1'b0;
    #1 count_unknown("as reset falls");
    repeat (3) begin
      @(posedge clk);
      #1 count_unknown("on a clock edge in reset");
    end

    // inputs defined but no load: offsets that reset missed show here
    @(negedge clk);
    channel = 5'd5;
    load    = 1'b0;
    band    = 2'd0;
    offset  = '0;
    rst_n   = 1'b1;
    repeat (2) begin
      @(posedge clk);
      #1 count_unknown("after release");
    end
    channel = 5'd0;
    @(posedge clk);
    #1 count_unknown("after release, band 0");
    channel = 5'd20;
    @(posedge clk);
    #1 count_unknown("after release, band 2");

    // a reset pulse between clock edges clears the outputs at once
    @(negedge clk);
    channel = 'x;
    load    = 1'bx;
    #2 rst_n = 1'b0;
    #1 count_unknown("as a second reset falls");
    #1 rst_n = 1'b1;

    if (samples != 9)
      $fatal(1, "only %0d of 9 samples were taken", samples);
    $display("reset_unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule
