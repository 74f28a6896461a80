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
    logic [6:0][2:0] table_band;
    logic [6:0][5:0] table_dac;
    logic [6:0][4:0] table_pump;
    logic            table_write;
    logic [6:0]      next_valid;
    logic [6:0]      next_stale;
    logic [6:0][2:0] next_band;
    logic [6:0][5:0] next_dac;
    logic [6:0][4:0] next_pump;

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

    logic            divide_start;
    logic [15:0]     dividend;
    logic [15:0]     divisor;
    logic            divide_done;
    logic [15:0]     quotient;

    logic            rule_start;
    logic [10:0]     kvco_counts;
    logic [7:0]      gain_half_lsb;
    logic            rule_done;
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
        .valid(valid), .stale(stale), .band(table_band), .dac(table_dac), .pump(table_pump),
        .table_write(table_write), .next_valid(next_valid), .next_stale(next_stale),
        .next_band(next_band), .next_dac(next_dac), .next_pump(next_pump)
    );

    edge_counter counter (.divided_clock(divided_clock), .reset_n(reset_n), .gray(gray));

    edge_sampler sampler (.clock(ref_clock), .reset_n(reset_n), .gray(gray), .delta(delta));

    window_counter window (
        .clock(ref_clock), .reset_n(reset_n), .start(window_start), .length(window_length),
        .delta(delta), .done(window_done), .count(window_count)
    );

    lock_detect detector (
        .clock(ref_clock), .reset_n(reset_n), .run(lock_run), .length(lock_length),
        .needed(lock_windows), .delta(delta), .lock(lock), .lost(lost)
    );

    sar converter (
        .clock(ref_clock), .reset_n(reset_n), .start(sar_start), .stop(sar_stop), .cmp_out(cmp_out),
        .code(sar_code), .cmp_clk(cmp_clk), .cmp_swap(cmp_swap), .busy(sar_busy), .done(sar_done),
        .sum(sar_sum)
    );

    divider #(.WIDTH(16)) interpolation (
        .clock(ref_clock), .reset_n(reset_n), .start(divide_start), .dividend(dividend),
        .divisor(divisor), .done(divide_done), .quotient(quotient)
    );

    pump_rule rule (
        .clock(ref_clock), .reset_n(reset_n), .start(rule_start), .kvco_counts(kvco_counts),
        .gain_half_lsb(gain_half_lsb), .done(rule_done), .code(rule_code)
    );

    sequencer control (
        .clock(ref_clock), .reset_n(reset_n),
        .enable(enable), .standby(standby), .ratio_request(ratio_request), .override(override),
        .request(request), .start_calibration(start_calibration),
        .valid(valid), .stale(stale), .band(table_band), .dac(table_dac), .pump(table_pump),
        .table_write(table_write), .next_valid(next_valid), .next_stale(next_stale),
        .next_band(next_band), .next_dac(next_dac), .next_pump(next_pump),
        .window_start(window_start), .window_length(window_length), .window_done(window_done),
        .window_count(window_count), .lock_run(lock_run), .lock(lock), .lost(lost),
        .sar_start(sar_start), .sar_stop(sar_stop), .sar_done(sar_done), .sar_sum(sar_sum),
        .divide_start(divide_start), .dividend(dividend), .divisor(divisor),
        .divide_done(divide_done), .quotient(quotient),
        .rule_start(rule_start), .kvco_counts(kvco_counts), .gain_half_lsb(gain_half_lsb),
        .rule_done(rule_done), .rule_code(rule_code),
        .band_code(band), .dac_code(sequencer_dac), .icp(icp), .ratio(ratio),
        .dac_en(dac_en), .preset(preset), .presetc1(presetc1), .cp_en(cp_en),
        .pfd_rst(pfd_rst), .div_rst(div_rst), .reg_en(reg_en), .ring_en(ring_en), .locked(locked),
        .status_state(status_state), .set_loss_of_lock(set_loss_of_lock), .set_drift(set_drift),
        .set_calibration_failed(set_calibration_failed), .set_calibration_needed(set_calibration_needed)
    );

    // the SAR owns the tap while it converts; the preset buffer is never on then
    assign dac = sar_busy ? sar_code : sequencer_dac;
endmodule
