module capture (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] d,
  output logic [7:0] code,
  output logic       stable
);

  localparam logic [7:0] MASK = 8'h7f;

  logic [7:0] first;
  logic [7:0] second;
  logic [7:0] previous;
  logic [1:0] valid;

  // gray to binary, an xor chain from the top bit down
  function automatic logic [7:0] binary(input logic [7:0] gray);
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
  endfunction

  // valid counts the clocks after release and saturates at three, the first edge at which previous
  // holds a sample of d rather than its reset value. The ranks reset to the word of code 0.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= MASK;
      second <= MASK;
      previous <= MASK;
      valid <= 2'd0;
      code <= 8'd0;
      stable <= 1'b0;
    end else begin
      first <= d;
      second <= first;
      previous <= second;
      if (valid != 2'd3)
        valid <= valid + 2'd1;
      code <= binary(second ^ MASK);
      stable <= valid == 2'd3 && second == previous;
    end
  end

endmodule
