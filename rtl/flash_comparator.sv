// Flash comparator, real-number

module flash_comparator #(
    parameter real STEP_V = 5.0e-3,
    parameter real HYSTERESIS_V = 0.0
) (
    input  logic       clk,
    input  real        vin,
    input  real        threshold,
    input  real        offset,
    input  logic [3:0] code,
    output logic       out
);

    real trip;

    // Decide on the rising edge; a higher code raises the threshold, code 8 is zero shift
    always @(posedge clk) begin
        trip = threshold + offset + (int'(code) - 8) * STEP_V
               + (out === 1'b1 ? -0.5 : 0.5) * HYSTERESIS_V;
        out <= vin > trip;
    end

endmodule
