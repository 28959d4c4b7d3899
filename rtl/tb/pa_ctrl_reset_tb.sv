`timescale 1ns / 1ps

module pa_ctrl_reset_tb;

  localparam realtime STEP = 0.01;
  localparam realtime HOLD = 5.0;
  localparam int SHOWN = 10;

  // bias-side resistors hold EN and RANGE at defined levels from time zero
  logic en_level = 1'b0;
  logic range_level = 1'b0;
  wire EN, RANGE;
  assign (pull1, pull0) EN = en_level;
  assign (pull1, pull0) RANGE = range_level;

  wire ON0, ON1, OFF0, OFF1;

  pa_ctrl dut (
    .EN(EN),
    .RANGE(RANGE),
    .ON0(ON0),
    .ON1(ON1),
    .OFF0(OFF0),
    .OFF1(OFF1)
  );

  int samples = 0;
  int unknown = 0;
  bit done = 1'b0;

  // z and x both make the reduction x
  task automatic sample(string reason);
    samples++;
    if ((^{ON0, ON1, OFF0, OFF1}) === 1'bx) begin
      unknown++;
      if (unknown <= SHOWN)
        $display("unknown output at %0.3f ns (%s): EN=%b RANGE=%b ON0=%b ON1=%b OFF0=%b OFF1=%b",
                 $realtime, reason, EN, RANGE, ON0, ON1, OFF0, OFF1);
    end
  endtask

  // #0 lets the zero-delay cells settle before each sample
  initial begin
    while (!done) begin
      #0 sample("step");
      #(STEP);
    end
  end

  always @(EN, RANGE) begin
    #0 sample("input change");
  end

  // every change between the four input states, both inputs at once included
  initial begin
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        if (from == to)
          continue;
        #(HOLD) {en_level, range_level} = from[1:0];
        #(HOLD) {en_level, range_level} = to[1:0];
      end
    end
    #(HOLD) done = 1'b1;
    #(STEP);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("reset test finished");
    $finish;
  end

endmodule
