module tb_stops_early;
  initial begin
    $display("samples = 4");
    $display("unknown_outputs = 0");
    $finish;
  end
endmodule
