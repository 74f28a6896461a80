module arithmetic (
    input  logic               clock,
    input  logic               reset_n,
    input  logic               start,
    input  logic               abort,
    input  logic [1:0]         operation,
    input  logic [10:0]        low,
    input  logic [10:0]        high,
    input  logic [7:0]         gain,

    input  logic signed [19:0] slope_base,
    input  logic signed [15:0] slope_per_code,
    input  logic signed [15:0] slope_per_band,
    input  logic signed [15:0] slope_per_reading,
    input  logic signed [15:0] curve_base,
    input  logic signed [15:0] curve_per_code,
    input  logic signed [15:0] curve_per_band,
    input  logic [5:0]         reference_code,
    input  logic [2:0]         reference_band,
    input  logic [5:0]         reference_reading,
    input  logic [5:0]         reading,
    input  logic signed [12:0] entry_slope,
    input  logic signed [8:0]  entry_curve,

    output logic               done,
    output logic               sloped,
    output logic [5:0]         quotient,
    output logic [4:0]         code,
    output logic signed [12:0] slope,
    output logic signed [8:0]  curve,
    output logic signed [8:0]  corrected
);
    // pump rule: code = round(K / (dc dg)) with K = 49876.2, taken as ((99752 / (dc dg)) + 1) / 2, which equals
    // the rounding of 256 K / (256 dc dg) for every count and gain
    localparam logic [23:0] RULE_DIVIDEND = 24'd99752;
    localparam logic [7:0] SPAN = 8'd38;
    localparam logic [10:0] WINDOW = 11'd256;
    // half of the five bits that the slope and the curvature drop from their constants' fraction
    localparam logic [23:0] HALF_STEP = 24'd16;

    typedef enum logic [1:0] {INTERPOLATE, RULE, SLOPE, WALK} operation_t;
    typedef enum logic [1:0] {IDLE, MULTIPLY, DIVIDE, STORE} phase_t;

    phase_t      phase;
    logic [3:0]  steps;
    logic [2:0]  group;
    logic [1:0]  doing;
    logic [23:0] accumulator;
    logic [23:0] operand;
    logic [7:0]  factor;

    logic last;
    assign last = steps == 4'd1;

    // a signed factor's top bit weighs minus its place, so its step subtracts
    logic sign_step;
    assign sign_step = phase == MULTIPLY && last && (doing == WALK || (doing == SLOPE && group == 3'd3));

    // one adder: adds in the multiply steps, subtracts in the divide steps and a signed factor's sign step
    logic [24:0] sum;
    logic        subtract;
    assign subtract = phase == DIVIDE || sign_step;
    assign sum = {1'b0, accumulator} + {1'b0, subtract ? ~operand : operand} + 25'(subtract);

    // interpolation: ((256 - c13) 38 + (c51 - c13) / 2) / (c51 - c13), with c13 and c51 the low and high counts;
    // the rule's count rise is the same difference
    logic [10:0] spread;
    assign spread = high - low;

    // the walk's move, r - q, and the slope's reading term, q - 32, as signed factors
    logic [7:0] move;
    logic [7:0] offset;
    assign move = 8'({2'b00, reading} - {2'b00, reference_reading});
    assign offset = {{3{!reference_reading[5]}}, reference_reading[4:0]};

    logic [23:0] product;
    assign product = factor[0] ? sum[23:0] : accumulator;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= IDLE;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                phase <= MULTIPLY;
            end else if (abort) begin
                phase <= IDLE;
            end else begin
                case (phase)
                    MULTIPLY: if (last) begin
                        if (doing == INTERPOLATE || doing == RULE) phase <= DIVIDE;
                        else if (doing == SLOPE && group == 3'd3) phase <= STORE;
                        else if ((doing == SLOPE && group == 3'd6) || (doing == WALK && group == 3'd1)) begin
                            phase <= IDLE;
                            done <= 1'b1;
                        end
                    end
                    STORE: phase <= MULTIPLY;
                    DIVIDE: if (last) begin
                        phase <= IDLE;
                        done <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

    // operands, no reset
    always_ff @(posedge clock) begin
        if (start) begin
            doing <= operation;
            group <= '0;
            case (operation)
                INTERPOLATE: begin
                    steps <= 4'd8;
                    accumulator <= 24'(spread >> 1);
                    operand <= 24'(WINDOW - low);
                    factor <= SPAN;
                end
                RULE: begin
                    steps <= 4'd8;
                    accumulator <= '0;
                    operand <= 24'(spread);
                    factor <= gain;
                end
                SLOPE: begin
                    steps <= 4'd1;
                    accumulator <= HALF_STEP;
                    operand <= 24'(slope_base);
                    factor <= 8'd1;
                end
                default: begin
                    steps <= 4'd7;
                    accumulator <= 24'(entry_slope) <<< 4;
                    operand <= 24'(entry_curve);
                    factor <= move;
                end
            endcase
        end else begin
            case (phase)
                MULTIPLY: begin
                    if (factor[0]) accumulator <= sum[23:0];
                    operand <= operand << 1;
                    factor <= factor >> 1;
                    steps <= steps - 1'b1;
                    if (last) begin
                        group <= group + 3'd1;
                        case (doing)
                            INTERPOLATE: begin
                                steps <= 4'd6;
                                operand <= 24'(spread) << 5;
                            end
                            RULE: begin
                                steps <= 4'd6;
                                accumulator <= RULE_DIVIDEND;
                                operand <= product << 5;
                            end
                            // slope: its base, then per code, band and reading; curvature: the same but reading
                            SLOPE: begin
                                case (group)
                                    3'd0, 3'd4: begin
                                        steps <= 4'd6;
                                        operand <= group == 3'd0 ? 24'(slope_per_code) : 24'(curve_per_code);
                                        factor <= {2'b00, reference_code};
                                    end
                                    3'd1, 3'd5: begin
                                        steps <= 4'd3;
                                        operand <= group == 3'd1 ? 24'(slope_per_band) : 24'(curve_per_band);
                                        factor <= {5'b00000, reference_band};
                                    end
                                    3'd2: begin
                                        steps <= 4'd6;
                                        operand <= 24'(slope_per_reading);
                                        factor <= offset;
                                    end
                                    default: ;
                                endcase
                            end
                            // walk: (slope 2^4 + curve d) d, with the reference code and half the dropped step
                            // in the accumulator
                            default: if (group == 3'd0) begin
                                steps <= 4'd7;
                                accumulator <= {3'b000, reference_code, 1'b1, 14'd0};
                                operand <= product;
                                factor <= move;
                            end
                        endcase
                    end
                end
                STORE: begin
                    steps <= 4'd1;
                    accumulator <= HALF_STEP;
                    operand <= 24'(curve_base);
                    factor <= 8'd1;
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
    end

    logic [6:0] rounded;
    assign quotient = factor[5:0];
    assign rounded = (7'(quotient) + 7'd1) >> 1;
    assign code = rounded == 7'd0 ? 5'd1 : rounded > 7'd31 ? 5'd31 : rounded[4:0];

    // slope and curvature held to their fields, both in the accumulator's bits 23 to 5; the corrected code above 15
    logic signed [18:0] scaled;
    assign scaled = accumulator[23:5];
    assign slope = scaled > 19'sd4095 ? 13'sd4095 : scaled < -19'sd4096 ? -13'sd4096 : scaled[12:0];
    assign curve = scaled > 19'sd255 ? 9'sd255 : scaled < -19'sd256 ? -9'sd256 : scaled[8:0];
    assign corrected = accumulator[23:15];
    assign sloped = phase == STORE;
endmodule
