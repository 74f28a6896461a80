module edge_counter (
    input  logic       divided_clock,
    input  logic       reset_n,
    output logic [7:0] gray
);
    logic [7:0] binary;
    logic [7:0] next;

    assign next = binary + 8'd1;

    // the gray value is a register of its own, so each edge changes exactly one output bit
    always_ff @(posedge divided_clock or negedge reset_n) begin
        if (!reset_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= next;
            gray <= next ^ (next >> 1);
        end
    end
endmodule
