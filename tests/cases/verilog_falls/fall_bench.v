`timescale 1ns/1ps
module fall_bench;
  reg A = 1'b1;
  reg others = 1'b0;
  reg CLK = 1'b0;
  reg evaluating = 1'b0;
  wire Z;
  real fall;
  reg [8 * 1024:1] sdf;
  integer together;
  integer edges = 0;

  domino_or4_fdl_1 dut (.Z(Z), .A(A), .B(others), .C(others), .D(others), .CLK(CLK));

  always @(Z)
    if (evaluating) edges = edges + 1;

  // The times of fall.sp: CLK rises at 1.5 ns and falls at 6.5 ns. Z is read 16 ps before the fall,
  // within a picosecond of where the deck's CLK ramp begins.
  initial begin
    if (!$value$plusargs("fall=%f", fall) || !$value$plusargs("together=%d", together)) begin
      $display("fall_bench: give +fall=NANOSECONDS and +together=0 or 1");
      $finish;
    end
    if ($value$plusargs("sdf=%s", sdf))
      $sdf_annotate(sdf);
    others = together;
    fork
      #1.5 begin
        CLK = 1'b1;
        evaluating = 1'b1;
      end
      #(1.5 + fall) begin
        A = 1'b0;
        others = 1'b0;
      end
      #6.484 begin
        evaluating = 1'b0;
        $display("Z %b EDGES %0d", Z, edges);
      end
      #6.5 CLK = 1'b0;
    join
    $finish;
  end
endmodule
