module edge_sampler (
    input  logic       clock,
    input  logic       reset_n,
    input  logic [7:0] gray,
    output logic [7:0] delta
);
    logic [7:0] first;
    logic [7:0] second;
    logic [7:0] binary;
    logic [7:0] last;

    // sampled on the falling reference edge, half a period from the locked feedback edge
    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            first <= '0;
            second <= '0;
        end else begin
            first <= gray;
            second <= first;
        end
    end

    for (genvar k = 0; k < 8; k++) begin : decode
        assign binary[k] = ^second[7:k];
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            last <= '0;
            delta <= '0;
        end else begin
            last <= binary;
            delta <= binary - last;
        end
    end
endmodule
