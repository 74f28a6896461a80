module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);
`ifdef SYNTHESIS
    // the platform keeps the tools from inserting a gate, so the kit's ICG is instantiated through its wrapper
    OPENROAD_CLKGATE gate (.CK(clock), .E(enable), .GCK(gated_clock));
`else
    logic open;

    always_latch begin
        if (!clock) open = enable;
    end

    assign gated_clock = clock && open;
`endif
endmodule
