// Sinc3 decimator of the modulator bitstream, decimation 250.
module sinc3 (
  input  logic               clk,    // BS clock, 1 MHz
  input  logic               rst_n,
  input  logic               bs,     // 1 is +1, 0 is -1
  output logic signed [24:0] data,
  output logic               valid
);

  localparam int DECIMATION = 250;
  localparam int WIDTH = 25;

  logic [7:0] count;
  logic last;
  logic signed [WIDTH-1:0] integral1, integral2, integral3;
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] sum1, sum2, sum3;
  logic signed [WIDTH-1:0] comb1, comb2, comb3;

  // INTEGRATORS
  // Each stage adds the new sum of the stage before, so sum3 already holds the sample of this
  // edge. The sums wrap modulo 2^25, which is exact for the combs because a word stays within
  // +-250^3.
  assign sum1 = integral1 + (bs ? WIDTH'(1) : -WIDTH'(1));
  assign sum2 = integral2 + sum1;
  assign sum3 = integral3 + sum2;

  // COMBS
  assign comb1 = sum3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  assign last = count == DECIMATION - 1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      integral1 <= '0;
      integral2 <= '0;
      integral3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      data <= '0;
      valid <= 1'b0;
    end else begin
      integral1 <= sum1;
      integral2 <= sum2;
      integral3 <= sum3;
      valid <= last;

      if (last) begin
        count <= '0;
        delay1 <= sum3;
        delay2 <= comb1;
        delay3 <= comb2;
        data <= comb3;
      end else begin
        count <= count + 1'b1;
      end
    end
  end

endmodule
