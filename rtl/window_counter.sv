module window_counter (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        start,
    input  logic [8:0]  length,
    input  logic        run,
    input  logic [7:0]  lock_length,
    input  logic [3:0]  needed,
    input  logic [7:0]  delta,
    output logic        done,
    output logic [10:0] count,
    output logic        lock,
    output logic        lost
);
    logic [8:0] remaining;
    logic       busy;
    logic [7:0] span;
    logic [3:0] goal;
    logic [3:0] good;
    logic [10:0] total;
    logic       exact;

    // a window under 8 cycles could never tell a slip from a stopped clock
    assign span = (lock_length < 8'd8) ? 8'd8 : lock_length;
    assign goal = (needed == 4'd0) ? 4'd1 : needed;
    assign total = count + {3'b000, delta};
    assign exact = total == {3'b000, span};

    logic       ending;
    assign ending = !start && !busy && run && remaining == 9'd1;

    // one window at a time for band search and the gain counts, back-to-back windows while the loop runs
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else begin
            done <= 1'b0;
            lost <= 1'b0;
            if (start) begin
                busy <= 1'b1;
            end else if (busy) begin
                if (remaining == 9'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end else if (!run) begin
                lock <= 1'b0;
            end else if (ending && exact && good + 4'd1 >= goal) begin
                lock <= 1'b1;
            end else if (ending && !exact) begin
                lost <= lock;
                lock <= 1'b0;
            end
        end
    end

    // counts, no reset: each window starts from a cleared count
    always_ff @(posedge clock) begin
        if (start) begin
            remaining <= length;
            count <= '0;
        end else if (busy || (run && !ending)) begin
            remaining <= remaining - 1'b1;
            count <= total;
        end else begin
            remaining <= {1'b0, span};
            count <= '0;
        end
        if (!run) good <= '0;
        else if (ending && exact && good != 4'd15) good <= good + 4'd1;
        else if (ending && !exact) good <= '0;
    end
endmodule
