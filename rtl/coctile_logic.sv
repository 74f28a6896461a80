module coctile_logic (
    input  logic        ref_clock,
    input  logic        reset_n,
    input  logic        divided_clock,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic [2:0]  band,
    output logic [5:0]  dac,
    output logic        dac_en,
    output logic        preset,
    output logic        presetc1,
    output logic [4:0]  icp,
    output logic        cp_en,
    output logic        pfd_rst,
    output logic        div_rst,
    output logic [3:0]  ratio,
    output logic        cmp_clk,
    output logic        cmp_swap,
    input  logic        cmp_out,
    output logic        reg_en,
    output logic        ring_en,
    output logic        locked
);
    logic            enable;
    logic            standby;
    logic [3:0]      ratio_request;
    logic            override;
    logic            request;
    logic            start_calibration;
    logic [7:0]      lock_length;
    logic [3:0]      lock_windows;
    logic [3:0]      status_state;
    logic            set_loss_of_lock;
    logic            set_drift;
    logic            set_calibration_failed;
    logic            set_calibration_needed;

    logic [6:0]      valid;
    logic [6:0]      stale;
    logic            clear_table;
    logic [2:0]      entry_index;
    logic [13:0]     entry;
    logic            entry_write;
    logic [15:0]     entry_word;

    logic            awake;
    logic            gated_clock;

    logic [7:0]      gray;
    logic [7:0]      delta;
    logic            window_start;
    logic [8:0]      window_length;
    logic            window_done;
    logic [10:0]     window_count;
    logic            lock_run;
    logic            lock;
    logic            lost;

    logic            sar_start;
    logic            sar_stop;
    logic            sar_busy;
    logic            sar_done;
    logic [6:0]      sar_sum;
    logic [5:0]      sar_code;
    logic [5:0]      sequencer_dac;

    logic            arithmetic_start;
    logic            interpolate;
    logic [10:0]     low_count;
    logic [10:0]     high_count;
    logic [7:0]      gain;
    logic            arithmetic_done;
    logic [5:0]      quotient;
    logic [4:0]      rule_code;

    apb_registers registers (
        .clock(ref_clock), .reset_n(reset_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .enable(enable), .standby(standby), .ratio(ratio_request), .override(override),
        .request(request), .start_calibration(start_calibration),
        .window_length(lock_length), .windows_needed(lock_windows),
        .state(status_state), .locked(locked),
        .set_loss_of_lock(set_loss_of_lock), .set_drift(set_drift),
        .set_calibration_failed(set_calibration_failed), .set_calibration_needed(set_calibration_needed),
        .valid(valid), .stale(stale), .clear_table(clear_table), .entry_index(entry_index), .entry(entry),
        .entry_write(entry_write), .entry_word(entry_word)
    );

    // every flop that the wake does not need stops in standby
    clock_gate gate (.clock(ref_clock), .enable(awake), .gated_clock(gated_clock));

    edge_counter counter (.divided_clock(divided_clock), .reset_n(reset_n), .gray(gray));

    edge_sampler sampler (.clock(gated_clock), .reset_n(reset_n), .gray(gray), .delta(delta));

    window_counter window (
        .clock(gated_clock), .reset_n(reset_n), .start(window_start), .length(window_length), .run(lock_run),
        .lock_length(lock_length), .needed(lock_windows), .delta(delta), .done(window_done),
        .count(window_count), .lock(lock), .lost(lost)
    );

    sar converter (
        .clock(gated_clock), .reset_n(reset_n), .start(sar_start), .stop(sar_stop), .cmp_out(cmp_out),
        .code(sar_code), .cmp_clk(cmp_clk), .cmp_swap(cmp_swap), .busy(sar_busy), .done(sar_done),
        .sum(sar_sum)
    );

    arithmetic unit (
        .clock(gated_clock), .reset_n(reset_n), .start(arithmetic_start), .interpolate(interpolate),
        .low(low_count), .high(high_count), .gain(gain), .done(arithmetic_done), .quotient(quotient),
        .code(rule_code)
    );

    sequencer control (
        .clock(ref_clock), .gated_clock(gated_clock), .reset_n(reset_n),
        .enable(enable), .standby(standby), .ratio_request(ratio_request), .override(override),
        .request(request), .start_calibration(start_calibration),
        .valid(valid), .stale(stale), .clear_table(clear_table), .entry_index(entry_index), .entry(entry),
        .entry_write(entry_write), .entry_word(entry_word),
        .window_start(window_start), .window_length(window_length), .window_done(window_done),
        .window_count(window_count), .lock_run(lock_run), .lock(lock), .lost(lost),
        .sar_start(sar_start), .sar_stop(sar_stop), .sar_done(sar_done), .sar_sum(sar_sum),
        .arithmetic_start(arithmetic_start), .interpolate(interpolate), .low(low_count), .high(high_count),
        .gain(gain), .arithmetic_done(arithmetic_done), .quotient(quotient), .rule_code(rule_code),
        .band_code(band), .dac_code(sequencer_dac), .icp(icp), .ratio(ratio),
        .dac_en(dac_en), .preset(preset), .presetc1(presetc1), .cp_en(cp_en),
        .pfd_rst(pfd_rst), .div_rst(div_rst), .reg_en(reg_en), .ring_en(ring_en), .locked(locked),
        .awake(awake), .status_state(status_state), .set_loss_of_lock(set_loss_of_lock), .set_drift(set_drift),
        .set_calibration_failed(set_calibration_failed), .set_calibration_needed(set_calibration_needed)
    );

    // the SAR owns the tap while it converts; the preset buffer is never on then
    assign dac = sar_busy ? sar_code : sequencer_dac;
endmodule
