// Clears a sticky flag and counts the cycles it then stays clear.
module flag_quiet (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       set,     // synchronised flag
  input  logic [8:0] length,  // quiet cycles wanted
  output logic       clear,   // one-cycle pulse to the flag's CLR
  output logic       valid,   // set reflects the flag since the last clear
  output logic       quiet
);

  // The clear reaches the pin through the output register and comes back through two
  // synchroniser flops, so set is stale for three cycles after it; one more for margin.
  localparam int FLUSH = 4;

  logic [9:0] age;

  assign valid = enable && !clear && age >= 10'(FLUSH);
  assign quiet = valid && !set && age >= {1'b0, length} + 10'(FLUSH);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      age   <= '0;
      clear <= 1'b0;
    end else if (!enable) begin
      age   <= '0;
      clear <= 1'b0;
    end else if (age == 0 && !clear) begin
      clear <= 1'b1;
    end else if (valid && set) begin
      age   <= '0;
      clear <= 1'b1;
    end else begin
      clear <= 1'b0;
      if (age != '1) age <= age + 1'b1;
    end

endmodule
