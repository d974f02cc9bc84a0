`timescale 1ns / 1fs

module rcosc_tb;

  localparam int SKIP = 2;
  localparam int PERIODS = 4;

  logic [4:0] trim;
  logic clk;
  realtime first, last;

  rcosc dut (.trim(trim), .clk(clk));

  initial begin
    for (int code = 0; code < 32; code++) begin
      trim = code[4:0];
      repeat (SKIP) @(posedge clk);
      first = $realtime;
      repeat (PERIODS) @(posedge clk);
      last = $realtime;
      $display("code %0d freq_hz %.9e", code, PERIODS / ((last - first) * 1e-9));
    end
    $finish;
  end

endmodule
