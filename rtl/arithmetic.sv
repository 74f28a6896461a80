module arithmetic (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic        interpolate,
    input  logic [10:0] low,
    input  logic [10:0] high,
    input  logic [7:0]  gain,
    output logic        done,
    output logic [5:0]  quotient,
    output logic [4:0]  code
);
    // pump rule: code = round(K / (dc dg)) with K = 49876.2, taken as ((99752 / (dc dg)) + 1) / 2, which equals
    // the rounding of 256 K / (256 dc dg) for every count and gain
    localparam logic [23:0] RULE_DIVIDEND = 24'd99752;
    localparam logic [7:0] SPAN = 8'd38;
    localparam logic [10:0] WINDOW = 11'd256;

    typedef enum logic [1:0] {IDLE, MULTIPLY, DIVIDE} phase_t;

    phase_t      phase;
    logic [3:0]  steps;
    logic [23:0] accumulator;
    logic [23:0] operand;
    logic [7:0]  factor;
    logic        interpolating;

    // one adder: adds in the multiply steps, subtracts in the divide steps
    logic [24:0] sum;
    logic        subtract;
    assign subtract = phase == DIVIDE;
    assign sum = {1'b0, accumulator} + {1'b0, subtract ? ~operand : operand} + 25'(subtract);

    // interpolation: ((256 - c13) 38 + (c51 - c13) / 2) / (c51 - c13), with c13 and c51 the low and high counts;
    // the rule's count rise is the same difference
    logic [10:0] spread;
    assign spread = high - low;

    logic last;
    assign last = steps == 4'd1;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= IDLE;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: if (start) phase <= MULTIPLY;
                MULTIPLY: if (last) phase <= DIVIDE;
                DIVIDE: if (last) begin
                    phase <= IDLE;
                    done <= 1'b1;
                end
                default: phase <= IDLE;
            endcase
        end
    end

    // operands, no reset
    always_ff @(posedge clock) begin
        case (phase)
            IDLE: if (start) begin
                steps <= 4'd8;
                interpolating <= interpolate;
                if (interpolate) begin
                    accumulator <= 24'(spread >> 1);
                    operand <= 24'(WINDOW - low);
                    factor <= SPAN;
                end else begin
                    accumulator <= '0;
                    operand <= 24'(spread);
                    factor <= gain;
                end
            end
            MULTIPLY: begin
                if (factor[0]) accumulator <= sum[23:0];
                operand <= operand << 1;
                factor <= factor >> 1;
                steps <= steps - 1'b1;
                if (last) begin
                    steps <= 4'd6;
                    if (interpolating) begin
                        operand <= 24'(spread) << 5;
                    end else begin
                        accumulator <= RULE_DIVIDEND;
                        operand <= (factor[0] ? sum[23:0] : accumulator) << 5;
                    end
                end
            end
            DIVIDE: begin
                // restoring division, six quotient bits; a quotient of 64 or more reads 63
                if (sum[24]) accumulator <= sum[23:0];
                factor <= {factor[6:0], sum[24]};
                operand <= operand >> 1;
                steps <= steps - 1'b1;
            end
            default: ;
        endcase
    end

    logic [6:0] rounded;
    assign quotient = factor[5:0];
    assign rounded = (7'(quotient) + 7'd1) >> 1;
    assign code = rounded == 7'd0 ? 5'd1 : rounded > 7'd31 ? 5'd31 : rounded[4:0];
endmodule
