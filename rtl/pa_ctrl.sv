module pa_ctrl (
  input  logic EN,
  input  logic RANGE,
  output logic ON0,
  output logic ON1,
  output logic OFF0,
  output logic OFF1
);

  // segment 1 runs only in the high range
  assign ON0  = EN;
  assign ON1  = EN & RANGE;
  assign OFF0 = ~ON0;
  assign OFF1 = ~ON1;

endmodule
