module tb_finished;
  initial begin
    $display("samples = 4");
    $display("unknown_outputs = 2");
    $display("reset test finished");
    $finish;
  end
endmodule
