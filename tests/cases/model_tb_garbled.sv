module model_tb_garbled;
  initial begin
    $display("checks = 12");
    $display("failures = 0x3");
    $display("model bench finished");
    $finish;
  end
endmodule
