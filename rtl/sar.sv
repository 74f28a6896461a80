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
    logic       last;
    logic       starting;

    // with swap high the comparator's plus side is the tap, so its output is inverted
    assign decision = cmp_out ^ cmp_swap;
    assign last = busy && cmp_clk && bit_mask == 6'b000001;
    assign starting = start && !busy && !stop;

    // each bit takes two cycles: the trial code settles with the clock low, then one cycle of evaluation
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            code <= '0;
            cmp_clk <= 1'b0;
            cmp_swap <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (stop) begin
                busy <= 1'b0;
                cmp_clk <= 1'b0;
                cmp_swap <= 1'b0;
                code <= '0;
            end else if (starting) begin
                busy <= 1'b1;
                cmp_swap <= 1'b0;
                code <= 6'b100000;
                cmp_clk <= 1'b0;
            end else if (busy) begin
                if (!cmp_clk) begin
                    cmp_clk <= 1'b1;
                end else begin
                    cmp_clk <= 1'b0;
                    if (last && !cmp_swap) begin
                        cmp_swap <= 1'b1;
                        code <= 6'b100000;
                    end else if (last) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        cmp_swap <= 1'b0;
                        code <= '0;
                    end else begin
                        code <= (decision ? code : kept) | (bit_mask >> 1);
                    end
                end
            end
        end
    end

    // conversion data, no reset
    always_ff @(posedge clock) begin
        if (starting || (last && !cmp_swap)) begin
            kept <= '0;
            bit_mask <= 6'b100000;
        end else if (busy && cmp_clk && !last) begin
            kept <= decision ? code : kept;
            bit_mask <= bit_mask >> 1;
        end
        if (last && !cmp_swap) first <= decision ? code : kept;
        if (last && cmp_swap) sum <= {1'b0, first} + {1'b0, (decision ? code : kept)};
    end
endmodule
