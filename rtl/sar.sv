module sar (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       stop,
    input  logic       cmp_out,
    output logic [5:0] code,
    output logic       cmp_clk,
    output logic       cmp_swap,
    output logic       busy,
    output logic       done,
    output logic [6:0] sum
);
    logic [5:0] kept;
    logic [5:0] bit_mask;
    logic [5:0] first;
    logic       decision;

    // with swap high the comparator's plus side is the tap, so its output is inverted
    assign decision = cmp_out ^ cmp_swap;

    // each bit takes two cycles: the trial code settles with the clock low, then one cycle of evaluation
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            kept <= '0;
            bit_mask <= '0;
            first <= '0;
            code <= '0;
            cmp_clk <= 1'b0;
            cmp_swap <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            sum <= '0;
        end else begin
            done <= 1'b0;
            if (stop) begin
                busy <= 1'b0;
                cmp_clk <= 1'b0;
                cmp_swap <= 1'b0;
                code <= '0;
            end else if (start && !busy) begin
                busy <= 1'b1;
                cmp_swap <= 1'b0;
                kept <= '0;
                bit_mask <= 6'b100000;
                code <= 6'b100000;
                cmp_clk <= 1'b0;
            end else if (busy) begin
                if (!cmp_clk) begin
                    cmp_clk <= 1'b1;
                end else begin
                    cmp_clk <= 1'b0;
                    if (bit_mask == 6'b000001) begin
                        if (!cmp_swap) begin
                            first <= decision ? code : kept;
                            cmp_swap <= 1'b1;
                            kept <= '0;
                            bit_mask <= 6'b100000;
                            code <= 6'b100000;
                        end else begin
                            sum <= {1'b0, first} + {1'b0, (decision ? code : kept)};
                            busy <= 1'b0;
                            done <= 1'b1;
                            cmp_swap <= 1'b0;
                            code <= '0;
                        end
                    end else begin
                        kept <= decision ? code : kept;
                        bit_mask <= bit_mask >> 1;
                        code <= (decision ? code : kept) | (bit_mask >> 1);
                    end
                end
            end
        end
    end
endmodule
