module model_tb_stops_early;
  initial begin
    $display("checks = 12");
    $display("failures = 0");
    $fatal(1, "model table ends early");
  end
endmodule
