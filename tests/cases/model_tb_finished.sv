module model_tb_finished;
  initial begin
    $display("failed at 21.0 ns, EN=1 RANGE=1: high range gain 4.345 dB");
    $display("checks = 12");
    $display("failures = 3");
    $display("model bench finished");
    $display("failures = 7");
    $finish;
  end
endmodule
