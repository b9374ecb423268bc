// Reset test of test_logic from an unknown start

`timescale 1ps / 1fs
`default_nettype none

module logic_reset;

  localparam int Period = 10000;
  localparam int Cases = 3;
  localparam int RiseCycle = 8;
  localparam int RunCycles = 160;

  // case 0: TEST_EN low and flags low from the start
  // case 1: TEST_EN low from the start, flags unknown until two cycles before TEST_EN rises
  // case 2: TEST_EN and flags unknown for three cycles, then as case 1
  logic clk = 1'b0;
  logic [Cases-1:0] rst_n;
  logic [Cases-1:0] xc_flag;
  logic [Cases-1:0] dio_flag;
  wire [Cases-1:0] sdo;
  wire [Cases-1:0] frame;

  for (genvar index = 0; index < Cases; index++) begin : cases
    test_logic dut (
        .clk     (clk),
        .rst_n   (rst_n[index]),
        .xc_flag (xc_flag[index]),
        .dio_flag(dio_flag[index]),
        .sdo     (sdo[index]),
        .frame   (frame[index])
    );
  end

  always #(Period / 2) clk = ~clk;

  // unknown outputs, mid-cycle, from the second cycle of reset on
  int cycle = 0;
  int samples = 0;
  int unknown_outputs = 0;
  bit [Cases-1:0] reported = '0;

  always @(negedge clk) begin
    cycle++;
    if (cycle > 4) begin
      for (int index = 0; index < Cases; index++) begin
        samples += 2;
        unknown_outputs += $isunknown(sdo[index]) + $isunknown(frame[index]);
        if (!reported[index] && $isunknown({sdo[index], frame[index]})) begin
          $display("case %0d: SDO %b and FRAME %b in cycle %0d", index, sdo[index], frame[index], cycle);
          reported[index] = 1'b1;
        end
      end
    end
  end

  initial begin
    rst_n = 3'bx00;
    xc_flag = 3'bxx0;
    dio_flag = 3'bxx0;

    #(3 * Period) rst_n[2] = 1'b0;
    #((RiseCycle - 5) * Period);
    xc_flag = '0;
    dio_flag = '0;
    #(2 * Period + 3700) rst_n = '1;

    // flags after the release, a few a window
    repeat (RunCycles / 8) begin
      #(3 * Period) xc_flag = '1;
      #300 xc_flag = '0;
      #(4 * Period + 1200) dio_flag = '1;
      #700 dio_flag = '0;
      #(Period - 2200);
    end

    if (samples == 0) $fatal(1, "no output sampled");
    $display("%0d output samples", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("logic_reset done");
    $finish(0);
  end

endmodule

`default_nettype wire
