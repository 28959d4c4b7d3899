module tb_broken;
  initial begin
    $display("unknown_outputs = 0")
    $display("reset test finished");
  end
endmodule
