// Three-bit shift register

module shift3 (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       d,
    output reg  [2:0] q
);

    // shift on the rising clock, clear on a low reset
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= 3'b000;
        else
            q <= {q[1:0], d};
    end

endmodule
