module lock_detect (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       run,
    input  logic [7:0] length,
    input  logic [3:0] needed,
    input  logic [7:0] delta,
    output logic       lock,
    output logic       lost
);
    logic [7:0]  window;
    logic [3:0]  goal;
    logic [7:0]  remaining;
    logic [10:0] count;
    logic [10:0] total;
    logic [3:0]  good;
    logic        exact;

    // a window under 8 cycles could never tell a slip from a stopped clock
    assign window = (length < 8'd8) ? 8'd8 : length;
    assign goal = (needed == 4'd0) ? 4'd1 : needed;
    assign total = count + {3'b000, delta};
    assign exact = total == {3'b000, window};

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            remaining <= '0;
            count <= '0;
            good <= '0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!run) begin
                remaining <= window;
                count <= '0;
                good <= '0;
                lock <= 1'b0;
            end else if (remaining == 8'd1) begin
                remaining <= window;
                count <= '0;
                if (exact) begin
                    if (good + 4'd1 >= goal) lock <= 1'b1;
                    if (good != 4'd15) good <= good + 4'd1;
                end else begin
                    good <= '0;
                    lost <= lock;
                    lock <= 1'b0;
                end
            end else begin
                remaining <= remaining - 1'b1;
                count <= total;
            end
        end
    end
endmodule
