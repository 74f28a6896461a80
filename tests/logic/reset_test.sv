`timescale 1ps / 1ps

module reset_test;
    logic        ref_clock = 1'b0;
    logic        reset_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [2:0]  band;
    logic [5:0]  dac;
    logic        dac_en;
    logic        preset;
    logic        presetc1;
    logic [4:0]  icp;
    logic        cp_en;
    logic        pfd_rst;
    logic        div_rst;
    logic [3:0]  ratio;
    logic        cmp_clk;
    logic        cmp_swap;
    logic        reg_en;
    logic        ring_en;
    logic        sense;
    logic        locked;
    int          failures = 0;
    int          checked = 0;

    // the divided clock never runs: the ring is dead or not started
    coctile_logic logic_under_test (
        .ref_clock(ref_clock), .reset_n(reset_n), .divided_clock(1'b0),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .band(band), .dac(dac), .dac_en(dac_en), .preset(preset), .presetc1(presetc1), .icp(icp),
        .cp_en(cp_en), .pfd_rst(pfd_rst), .div_rst(div_rst), .ratio(ratio), .cmp_clk(cmp_clk),
        .cmp_swap(cmp_swap), .cmp_out(1'b0), .reg_en(reg_en), .ring_en(ring_en), .sense(sense), .locked(locked)
    );

    always #2000 ref_clock = ~ref_clock;

    logic [63:0] outputs;
    assign outputs = {prdata, pready, pslverr, band, dac, dac_en, preset, presetc1, icp, cp_en, pfd_rst, div_rst,
                      ratio, cmp_clk, cmp_swap, reg_en, ring_en, sense, locked};

    // every output is checked half a cycle after each rising edge from the first edge in reset on
    always @(negedge ref_clock) begin
        if (!reset_n || checked > 0) begin
            checked = checked + 1;
            if ($isunknown(outputs)) begin
                failures = failures + 1;
                if (failures <= 10) $display("unknown output at %0t ps: %b", $time, outputs);
            end
        end
    end

    task automatic read(input logic [7:0] address);
        @(posedge ref_clock) #1000;
        psel = 1'b1;
        paddr = address;
        @(posedge ref_clock) #1000;
        penable = 1'b1;
        @(posedge ref_clock) #1000;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    // an edge, not a level, starts an asynchronous reset in simulation, so reset falls after time zero
    initial begin
        #100 reset_n = 1'b0;
        repeat (3) @(posedge ref_clock);
        #1000 reset_n = 1'b1;
        repeat (1500) @(posedge ref_clock);
        read(8'h00);
        read(8'h04);
        read(8'h08);
        for (int k = 0; k < 7; k++) read(8'h10 + 8'(4 * k));
        repeat (10) @(posedge ref_clock);
        if (pfd_rst !== 1'b1 || div_rst !== 1'b1 || locked !== 1'b0) begin
            failures = failures + 1;
            $display("the loop is not held with the divided clock stopped");
        end
        $display("checked = %0d", checked);
        $display("reset failures = %0d", failures);
        $finish;
    end
endmodule
