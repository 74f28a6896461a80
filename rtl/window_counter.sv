module window_counter (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic [8:0]  length,
    input  logic [7:0]  delta,
    output logic        done,
    output logic [10:0] count
);
    logic [8:0] remaining;
    logic       busy;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            remaining <= '0;
            count <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remaining <= length;
                count <= '0;
                busy <= 1'b1;
            end else if (busy) begin
                count <= count + {3'b000, delta};
                remaining <= remaining - 1'b1;
                if (remaining == 9'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule
