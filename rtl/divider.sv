module divider #(
    parameter int WIDTH = 32
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic             start,
    input  logic [WIDTH-1:0] dividend,
    input  logic [WIDTH-1:0] divisor,
    output logic             done,
    output logic [WIDTH-1:0] quotient
);
    localparam int STEPS = $clog2(WIDTH + 1);

    logic             busy;
    logic [WIDTH-1:0] remainder;
    logic [WIDTH-1:0] held;
    logic [STEPS-1:0] step;

    // restoring division, one quotient bit a cycle, most significant first
    logic [WIDTH+1:0] trial;
    assign trial = {1'b0, remainder, quotient[WIDTH-1]} - {2'b00, held};

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            remainder <= '0;
            held <= '0;
            quotient <= '0;
            step <= '0;
            busy <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start && !busy) begin
                remainder <= '0;
                held <= divisor;
                quotient <= dividend;
                step <= STEPS'(WIDTH);
                busy <= 1'b1;
            end else if (busy) begin
                if (trial[WIDTH+1]) begin
                    remainder <= {remainder[WIDTH-2:0], quotient[WIDTH-1]};
                    quotient <= {quotient[WIDTH-2:0], 1'b0};
                end else begin
                    remainder <= trial[WIDTH-1:0];
                    quotient <= {quotient[WIDTH-2:0], 1'b1};
                end
                step <= step - 1'b1;
                if (step == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end
endmodule
