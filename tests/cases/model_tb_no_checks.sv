module model_tb_no_checks;
  initial begin
    $display("checks = 0");
    $display("failures = 0");
    $display("model bench finished");
    $finish;
  end
endmodule
