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
    output logic        sense,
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
    logic [6:0][2:0] bands;
    logic [6:0][5:0] codes;
    logic            table_write;
    logic [2:0]      written_entry;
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
    logic            launch_job;
    logic            arithmetic_abort;
    logic [1:0]      operation;
    logic [10:0]     low_count;
    logic [10:0]     high_count;
    logic [7:0]      gain;
    logic            arithmetic_done;
    logic            sloped;
    logic [5:0]      quotient;
    logic [4:0]      rule_code;

    logic [2:0]      job_entry;
    logic [5:0]      reference_code;
    logic [2:0]      reference_band;
    logic [5:0]      reference_reading;
    logic [5:0]      reading;
    logic signed [12:0] entry_slope;
    logic signed [8:0]  entry_curve;
    logic signed [12:0] slope_result;
    logic signed [8:0]  curve_result;
    logic signed [8:0]  corrected;
    logic signed [19:0] slope_base;
    logic signed [15:0] slope_per_code;
    logic signed [15:0] slope_per_band;
    logic signed [15:0] slope_per_reading;
    logic signed [15:0] curve_base;
    logic signed [15:0] curve_per_code;
    logic signed [15:0] curve_per_band;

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
        .valid(valid), .stale(stale), .band(bands), .dac(codes), .table_write(table_write),
        .written_entry(written_entry), .clear_table(clear_table), .entry_index(entry_index), .entry(entry),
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

    // the drift rule's constants of the entry in the unit
    drift_rule rule (
        .entry(job_entry), .slope(slope_base), .slope_per_code(slope_per_code), .slope_per_band(slope_per_band),
        .slope_per_reading(slope_per_reading), .curve(curve_base), .curve_per_code(curve_per_code),
        .curve_per_band(curve_per_band)
    );

    arithmetic unit (
        .clock(gated_clock), .reset_n(reset_n), .start(arithmetic_start || launch_job), .abort(arithmetic_abort),
        .operation(operation), .low(low_count), .high(high_count), .gain(gain),
        .slope_base(slope_base), .slope_per_code(slope_per_code), .slope_per_band(slope_per_band),
        .slope_per_reading(slope_per_reading), .curve_base(curve_base), .curve_per_code(curve_per_code),
        .curve_per_band(curve_per_band), .reference_code(reference_code), .reference_band(reference_band),
        .reference_reading(reference_reading), .reading(reading), .entry_slope(entry_slope),
        .entry_curve(entry_curve), .done(arithmetic_done), .sloped(sloped), .quotient(quotient), .code(rule_code),
        .slope(slope_result), .curve(curve_result), .corrected(corrected)
    );

    sequencer control (
        .clock(ref_clock), .gated_clock(gated_clock), .reset_n(reset_n),
        .enable(enable), .standby(standby), .ratio_request(ratio_request), .override(override),
        .request(request), .start_calibration(start_calibration),
        .valid(valid), .stale(stale), .bands(bands), .codes(codes), .table_write(table_write),
        .written_entry(written_entry), .clear_table(clear_table), .entry_index(entry_index), .entry(entry),
        .entry_write(entry_write), .entry_word(entry_word),
        .window_start(window_start), .window_length(window_length), .window_done(window_done),
        .window_count(window_count), .lock_run(lock_run), .lock(lock), .lost(lost),
        .sar_start(sar_start), .sar_stop(sar_stop), .sar_done(sar_done), .sar_sum(sar_sum),
        .arithmetic_start(arithmetic_start), .launch_job(launch_job), .arithmetic_abort(arithmetic_abort),
        .operation(operation), .low(low_count), .high(high_count), .gain(gain), .job_entry(job_entry),
        .reference_code(reference_code), .reference_band(reference_band), .reference_reading(reference_reading),
        .reading(reading), .entry_slope(entry_slope), .entry_curve(entry_curve),
        .arithmetic_done(arithmetic_done), .sloped(sloped), .quotient(quotient), .rule_code(rule_code),
        .slope_result(slope_result), .curve_result(curve_result), .corrected(corrected),
        .band_code(band), .dac_code(sequencer_dac), .icp(icp), .ratio(ratio),
        .dac_en(dac_en), .preset(preset), .presetc1(presetc1), .cp_en(cp_en),
        .pfd_rst(pfd_rst), .div_rst(div_rst), .reg_en(reg_en), .ring_en(ring_en), .sense(sense), .locked(locked),
        .awake(awake), .status_state(status_state), .set_loss_of_lock(set_loss_of_lock), .set_drift(set_drift),
        .set_calibration_failed(set_calibration_failed), .set_calibration_needed(set_calibration_needed)
    );

    // the SAR owns the tap while it converts; the preset buffer is never on then
    assign dac = sar_busy ? sar_code : sequencer_dac;
endmodule
