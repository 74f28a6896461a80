module pump_rule (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic [10:0] kvco_counts,
    input  logic [7:0]  gain_half_lsb,
    output logic        done,
    output logic [4:0]  code
);
    // code = round(2 pi f_target 256 38 c_gain / (f_ref dcount dgain)), the crossover rule of the loop
    // model, with dcount the divided edges gained over 256 cycles from DAC code 13 to 51, dgain
    // the SAR's rise in half LSBs at pump code c_gain = 12, f_target = 8.5 MHz and f_ref = 250 MHz;
    // the constant is 2 pi 8.5e6 256 38 12 / 250e6, times 2 for half LSBs and 256 for rounding precision
    localparam logic [31:0] SCALED_TARGET = 32'd12768314;

    logic [31:0] product;
    logic [31:0] quotient;
    logic        finished;

    assign product = {5'b0, 8'b0, kvco_counts, 8'b0} * {24'b0, gain_half_lsb};

    divider #(.WIDTH(32)) division (
        .clock(clock),
        .reset_n(reset_n),
        .start(start),
        .dividend(SCALED_TARGET + (product >> 1)),
        .divisor(product),
        .done(finished),
        .quotient(quotient)
    );

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            code <= '0;
            done <= 1'b0;
        end else begin
            done <= finished;
            if (finished) begin
                if (quotient < 32'd1) code <= 5'd1;
                else if (quotient > 32'd31) code <= 5'd31;
                else code <= quotient[4:0];
            end
        end
    end
endmodule
