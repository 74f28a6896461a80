module sequencer (
    input  logic        clock,
    input  logic        gated_clock,
    input  logic        reset_n,

    input  logic        enable,
    input  logic        standby,
    input  logic [3:0]  ratio_request,
    input  logic        override,
    input  logic        request,
    input  logic        start_calibration,

    input  logic [6:0]  valid,
    input  logic [6:0]  stale,
    input  logic [6:0][2:0] bands,
    input  logic [6:0][5:0] codes,
    input  logic        table_write,
    input  logic [2:0]  written_entry,
    output logic        clear_table,
    output logic [2:0]  entry_index,
    input  logic [13:0] entry,
    output logic        entry_write,
    output logic [15:0] entry_word,

    output logic        window_start,
    output logic [8:0]  window_length,
    input  logic        window_done,
    input  logic [10:0] window_count,
    output logic        lock_run,
    input  logic        lock,
    input  logic        lost,
    output logic        sar_start,
    output logic        sar_stop,
    input  logic        sar_done,
    input  logic [6:0]  sar_sum,
    output logic        arithmetic_start,
    output logic        launch_job,
    output logic        arithmetic_abort,
    output logic [1:0]  operation,
    output logic [10:0] low,
    output logic [10:0] high,
    output logic [7:0]  gain,
    output logic [2:0]  job_entry,
    output logic [5:0]  reference_code,
    output logic [2:0]  reference_band,
    output logic [5:0]  reference_reading,
    output logic [5:0]  reading,
    output logic signed [12:0] entry_slope,
    output logic signed [8:0]  entry_curve,
    input  logic        arithmetic_done,
    input  logic        sloped,
    input  logic [5:0]  quotient,
    input  logic [4:0]  rule_code,
    input  logic signed [12:0] slope_result,
    input  logic signed [8:0]  curve_result,
    input  logic signed [8:0]  corrected,

    output logic [2:0]  band_code,
    output logic [5:0]  dac_code,
    output logic [4:0]  icp,
    output logic [3:0]  ratio,
    output logic        dac_en,
    output logic        preset,
    output logic        presetc1,
    output logic        cp_en,
    output logic        pfd_rst,
    output logic        div_rst,
    output logic        reg_en,
    output logic        ring_en,
    output logic        sense,
    output logic        locked,
    output logic        awake,

    output logic [3:0]  status_state,
    output logic        set_loss_of_lock,
    output logic        set_drift,
    output logic        set_calibration_failed,
    output logic        set_calibration_needed
);
    localparam int PRESET_CYCLES = 15;
    localparam int STARTUP_CYCLES = 16;
    // the pump's bias and dump follower and the dac string stay up in standby and vctrl floats within a fraction
    // of a millivolt, so a wake waits on the regulator, rail and ring and on the preset from a far code: 24 to 37 ns
    // for the start-up and 10 to 53 ns for the preset from the window's far codes in the short runs of the wake's
    // design record
    localparam int WAKE_CYCLES = 16;
    localparam int SETTLE_CYCLES = 4;
    localparam int GAIN_SETTLE_CYCLES = 8;
    localparam int WATCHDOG_CYCLES = 500;
    localparam int SLOT_CYCLES = 64;
    localparam logic [5:0] MID_CODE = 6'd32;
    localparam logic [5:0] LOW_CODE = 6'd13;
    localparam logic [5:0] HIGH_CODE = 6'd51;
    localparam logic [5:0] AIM_LOW = 6'd14;
    localparam logic [5:0] AIM_HIGH = 6'd49;
    localparam logic [5:0] EDGE_LOW = 6'd6;
    localparam logic [5:0] EDGE_HIGH = 6'd58;
    localparam logic [5:0] GAIN_C1_CODE = 6'd4;
    localparam logic [4:0] GAIN_PUMP_CODE = 5'd12;
    localparam logic [8:0] SEARCH_WINDOW = 9'd32;
    localparam logic [8:0] KVCO_WINDOW = 9'd256;
    localparam logic [10:0] STOPPED_COUNT = 11'd8;

    localparam int READS = 8;
    // the sensor settles 3.6 us after dac_en rises at the slowest corner, so a read waits 1024 cycles (4.1 us)
    localparam int SENSOR_CYCLES = 1024;

    typedef enum logic [4:0] {
        OFF, STARTUP,
        GAIN_PRESET, GAIN_SAMPLE, GAIN_SETTLE, GAIN_SAR, SENSOR_WAIT, SENSE,
        SEARCH_PRESET, SEARCH_SETTLE, SEARCH_COUNT, KVCO_SETTLE, KVCO_COUNT,
        INTERPOLATE, INTERPOLATE_WAIT, CHOOSE, RULE_WAIT, CALIBRATION_NEXT,
        REQUEST, PRESET, LOCKING, LOCKED, CAPTURE, IDLE,
        STANDBY_DETECTOR, STANDBY_DIVIDER, STANDBY, WAKE
    } state_t;

    // a capture converts VCTRL in a slot or at standby entry, or the temperature sensor in the next slot
    typedef enum logic [1:0] {SLOT, HOP, SLEEP, TEMPERATURE} reason_t;
    typedef enum logic [1:0] {INTERPOLATION, PUMP_RULE, SLOPES, WALK} operation_t;

    // control: reset, on the free-running clock
    state_t      state;
    reason_t     reason;
    logic [8:0]  timer;
    logic        calibrating;
    logic        calibration_pending;
    logic        commanded;
    logic [2:0]  index;
    logic [2:0]  current;
    logic        capture_lost;
    logic        asked;
    logic        locked_state;
    logic        turn;
    logic        heard;
    logic        known;
    logic [6:0]  unreferred;
    logic [6:0]  unsloped;
    logic [6:0]  pending;
    logic        running;

    // calibration and drift data: no reset, on the gated clock
    logic [2:0]  kept;
    logic [2:0]  trial;
    logic [2:0]  step;
    logic [2:0]  base;
    logic        candidate;
    logic        high_point;
    logic [1:0][10:0] low_count;
    logic [1:0][10:0] high_count;
    logic [1:0][5:0]  level;
    logic [1:0]  fits;
    logic [2:0]  chosen_band;
    logic [5:0]  chosen_code;
    logic [5:0]  last_read;
    logic [6:0][5:0]  references;
    logic [6:0][5:0]  reference_readings;
    logic [6:0][12:0] slopes;
    logic [6:0][8:0]  curves;
    logic [2:0]  job;
    logic        job_walks;
    logic [$clog2(SENSOR_CYCLES)-1:0] powered;

    // the analog side's next controls
    logic [9:0]  drive;

    // the timer is the wait counter, the watchdog from a release and the capture slot while locked
    logic [5:0]  slot;
    assign slot = timer[5:0];

    // table entry fields
    logic [2:0]  entry_band;
    logic [5:0]  entry_dac;
    logic [4:0]  entry_pump;
    assign {entry_band, entry_dac, entry_pump} = entry;

    // requests
    logic        ratio_legal;
    logic [2:0]  requested;
    assign ratio_legal = ratio_request >= 4'd6 && ratio_request <= 4'd12;
    assign requested = 3'(ratio_request - 4'd6);

    // a hop is asked by a CTRL write with a new ratio; a refused one leaves the loop as it is, and one whose
    // target still waits for its corrected code waits, since the unit computes that entry first
    logic        hop;
    logic        refused;
    logic        needed;
    logic        waiting;
    logic        leaving;
    assign hop = asked && ratio_request != ratio && !waiting;
    assign refused = !ratio_legal || !valid[requested];
    assign needed = ratio_legal && valid[requested] && stale[requested];
    assign waiting = ratio_legal && pending[requested];
    assign leaving = (request || asked) && ratio_request != ratio && !refused && !needed;

    // capture arithmetic
    logic [5:0]  captured;
    assign captured = 6'((sar_sum + 7'd1) >> 1);

    // band-search candidates and their interpolated codes
    logic        second;
    logic        which;
    logic        brackets;
    logic [10:0] low_now;
    logic [10:0] high_now;
    logic        interpolate;
    assign which = (state == CHOOSE || state == RULE_WAIT) ? second : candidate;
    assign low_now = low_count[which];
    assign high_now = high_count[which];
    assign brackets = high_now > low_now && low_now <= 11'(KVCO_WINDOW) && high_now >= 11'(KVCO_WINDOW);
    assign low = low_now;
    assign high = high_now;
    assign interpolate = state != CHOOSE && state != RULE_WAIT;

    logic [6:0]  distance0;
    logic [6:0]  distance1;
    assign distance0 = level[0] >= MID_CODE ? 7'(level[0] - MID_CODE) : 7'(MID_CODE - level[0]);
    assign distance1 = level[1] >= MID_CODE ? 7'(level[1] - MID_CODE) : 7'(MID_CODE - level[1]);

    // a trial that counts the window length or more runs at or above the target
    logic [2:0]  decided;
    logic [6:0]  interpolated;
    assign decided = window_count >= 11'(SEARCH_WINDOW) ? trial : kept;
    assign interpolated = 7'(quotient) + 7'(LOW_CODE);
    assign second = fits == 2'b10 || (fits == 2'b11 && distance1 < distance0);
    assign window_length = state == KVCO_COUNT ? KVCO_WINDOW : SEARCH_WINDOW;

    // a hop ends a slot's capture or a temperature read, a standby request a temperature read
    logic        ending;
    logic        resting;
    assign ending = state == CAPTURE && hop && !refused && !needed && reason != SLEEP && !calibrating;
    assign resting = state == CAPTURE && standby && reason == TEMPERATURE && !ending;

    // a temperature read starts only once dac_en has been high for SENSOR_CYCLES without a break
    logic        settled;
    assign settled = &powered;

    // temperature reads: the reading moves only when two successive reads agree
    logic        sensed;
    logic        agreed;
    logic        moving;
    assign sensed = sar_done && (state == SENSE || (state == CAPTURE && reason == TEMPERATURE && !ending && !resting));
    assign agreed = sensed && heard && captured == last_read;
    assign moving = agreed && known && captured != reading && !calibrating;

    // events shared by the state register and the table
    logic stopped;
    logic gain_failed;
    logic unsettled;
    logic calibrated;
    logic unreachable;
    logic expired;
    logic checked;
    logic stored;
    logic spoiled;
    logic crossed;
    assign stopped = (state == SEARCH_COUNT || state == KVCO_COUNT) && window_done && window_count < STOPPED_COUNT;
    assign gain_failed = state == GAIN_SAR && sar_done && (sar_sum >= 7'd124 || sar_sum <= {GAIN_C1_CODE, 1'b0});
    assign unsettled = state == SENSE && sar_done && !agreed && index == 3'(READS - 1);
    assign calibrated = state == RULE_WAIT && arithmetic_done;
    assign unreachable = state == CHOOSE && fits == 2'b00;
    assign expired = state == LOCKING && !lock && timer == 9'(WATCHDOG_CYCLES - 1);
    assign checked = state == CAPTURE && reason != TEMPERATURE && sar_done && !capture_lost && !lost;
    assign stored = checked && calibrating;
    // a calibration capture that loss of lock spoils leaves the entry without a reference, so it is stale
    assign spoiled = state == CAPTURE && sar_done && calibrating && (capture_lost || lost);
    assign crossed = checked && !calibrating && (captured < EDGE_LOW || captured > EDGE_HIGH);

    // the unit's jobs, one entry at a time: a new reference's slope and curvature, then a moved entry's code; the
    // entry of CTRL's ratio goes first, then the lowest
    logic [6:0]  ready;
    logic [2:0]  lowest;
    logic [2:0]  next_job;
    logic        stopping;
    logic        allowed;
    logic        busy;
    logic        launch;
    logic        dropped;
    logic        aborted;
    logic        finished;
    logic        claimed;
    logic        landed;
    logic [6:0]  latching;
    assign ready = (unsloped | pending) & ~unreferred;
    always_comb begin
        lowest = '0;
        for (int k = 6; k >= 0; k--) begin
            if (ready[k]) lowest = 3'(k);
        end
    end
    assign next_job = waiting ? requested : lowest;
    // a request, a standby capture or the calibration's own arithmetic takes the unit at once, and the entry that
    // a request waits on goes first; standby entry runs every owed job before the gated clock stops
    assign stopping = state == STANDBY_DETECTOR || state == STANDBY_DIVIDER || state == STANDBY;
    assign allowed = stopping || (!asked && !standby && state != REQUEST && state != INTERPOLATE
        && state != INTERPOLATE_WAIT && state != CHOOSE && state != RULE_WAIT);
    assign busy = running || ready != '0 || latching != '0;
    // the unit runs on the gated clock, so a job is launched only while it runs
    assign launch = awake && !running && ready[next_job] && (allowed || waiting);
    // a new reference of the job's entry, from software or a calibration capture, drops its result
    assign dropped = (table_write && written_entry == job) || unreferred[job];
    assign finished = running && arithmetic_done;
    assign aborted = running && !finished && (dropped || (moving && job_walks)
        || !(allowed || (waiting && job == requested)));
    assign claimed = (state == REQUEST && job != requested) || stored || spoiled || expired || calibrated
        || unreachable;
    assign landed = finished && job_walks && pending[job] && !dropped && !moving && !claimed;
    assign latching = unreferred & {7{known && awake}};

    assign job_entry = running ? job : next_job;
    assign reference_code = references[job_entry];
    assign reference_band = bands[job_entry];
    assign reference_reading = reference_readings[job_entry];
    assign entry_slope = slopes[job_entry];
    assign entry_curve = curves[job_entry];
    assign operation = launch ? (unsloped[next_job] ? SLOPES : WALK) : interpolate ? INTERPOLATION : PUMP_RULE;
    assign launch_job = launch;
    assign arithmetic_abort = aborted;

    // the corrected code, held to the string, and the stale mark outside the drift window
    logic [5:0]  held;
    logic        outside;
    assign outside = corrected < $signed({3'b000, EDGE_LOW}) || corrected > $signed({3'b000, EDGE_HIGH});
    assign held = corrected < 0 ? 6'd0 : corrected > 9'sd63 ? 6'd63 : corrected[5:0];

    always_comb begin
        if (state == REQUEST) entry_index = requested;
        else if (stored || spoiled || expired) entry_index = current;
        else if (calibrated || unreachable) entry_index = index;
        else entry_index = job;

        entry_write = 1'b1;
        if (calibrated) entry_word = {2'b10, chosen_band, chosen_code, rule_code};
        else if (unreachable) entry_word = '0;
        else if (expired || spoiled) entry_word = {valid[current], 1'b1, entry};
        else if (stored) entry_word = {valid[current], stale[current], entry_band, captured, entry_pump};
        else if (landed) entry_word = {valid[job], stale[job] || outside, entry_band, held, entry_pump};
        else begin
            entry_word = {valid[entry_index], stale[entry_index], entry};
            entry_write = 1'b0;
        end
    end
    assign clear_table = stopped || gain_failed || unsettled;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= OFF;
            reason <= SLOT;
            timer <= '0;
            calibrating <= 1'b0;
            calibration_pending <= 1'b1;
            commanded <= 1'b0;
            index <= '0;
            current <= '0;
            capture_lost <= 1'b0;
            asked <= 1'b0;
            turn <= 1'b0;
            heard <= 1'b0;
            known <= 1'b0;
            unreferred <= '0;
            unsloped <= '0;
            pending <= '0;
            running <= 1'b0;
            band_code <= '0;
            dac_code <= '0;
            icp <= '0;
            ratio <= 4'd6;
            window_start <= 1'b0;
            sar_start <= 1'b0;
            sar_stop <= 1'b0;
            arithmetic_start <= 1'b0;
            set_loss_of_lock <= 1'b0;
            set_drift <= 1'b0;
            set_calibration_failed <= 1'b0;
            set_calibration_needed <= 1'b0;
        end else begin
            window_start <= 1'b0;
            sar_start <= 1'b0;
            sar_stop <= 1'b0;
            arithmetic_start <= 1'b0;
            set_loss_of_lock <= 1'b0;
            set_drift <= 1'b0;
            set_calibration_failed <= 1'b0;
            set_calibration_needed <= 1'b0;
            timer <= timer + 1'b1;
            if (start_calibration) commanded <= 1'b1;
            if (request) asked <= 1'b1;
            else if ((state == LOCKING || state == LOCKED || state == IDLE || state == REQUEST) && !waiting)
                asked <= 1'b0;

            // a capture's crossing sets the flag even in the cycle a hop ends the capture
            if (crossed) set_drift <= 1'b1;

            // temperature reads, and the walk that a move of the reading owes every usable entry
            if (sensed) heard <= 1'b1;
            if (agreed) known <= 1'b1;
            if (moving) pending <= valid & ~stale;
            if (launch) running <= 1'b1;
            else if (finished || aborted) running <= 1'b0;
            if (landed) pending[job] <= 1'b0;
            // a reference is latched from the table in the first cycle the gated clock runs with a reading
            unsloped <= (finished && !job_walks && !dropped ? unsloped & ~(7'd1 << job) : unsloped) | latching;
            unreferred <= unreferred & ~latching;
            if (stored) unreferred[current] <= 1'b1;
            if (table_write) begin
                unreferred[written_entry] <= 1'b1;
                pending[written_entry] <= 1'b0;
            end
            if (clear_table) begin
                unreferred <= '0;
                unsloped <= '0;
                pending <= '0;
            end

            // a disable stops the blocks in the order of standby entry
            if (!enable) begin
                calibrating <= 1'b0;
                if (state == STANDBY_DETECTOR) state <= STANDBY_DIVIDER;
                else if (state == STANDBY_DIVIDER || state == STANDBY) state <= OFF;
                else if (state != OFF) state <= STANDBY_DETECTOR;
            end else begin
                case (state)
                    // a request after the enable is no wake, since the pump and the dac were off
                    OFF: begin
                        state <= STARTUP;
                        reason <= SLOT;
                        timer <= '0;
                    end

                    STARTUP: if (timer == 9'(STARTUP_CYCLES - 1)) begin
                        // the calibration after reset is skipped under manual override, a commanded one never
                        if (commanded || (calibration_pending && !override)) begin
                            state <= GAIN_PRESET;
                            calibrating <= 1'b1;
                            // the calibration writes every entry afresh, so no walk is owed
                            pending <= '0;
                            dac_code <= GAIN_C1_CODE;
                            icp <= GAIN_PUMP_CODE;
                            timer <= '0;
                        end else begin
                            state <= REQUEST;
                        end
                        calibration_pending <= 1'b0;
                        commanded <= 1'b0;
                    end

                    // loop gain: vc1 held by the buffer, the divider in reset, so UP stays on
                    GAIN_PRESET: if (timer == 9'(PRESET_CYCLES - 1)) state <= GAIN_SAMPLE;
                    GAIN_SAMPLE: begin
                        state <= GAIN_SETTLE;
                        timer <= '0;
                    end
                    GAIN_SETTLE: if (timer == 9'(GAIN_SETTLE_CYCLES - 1)) begin
                        state <= GAIN_SAR;
                        sar_start <= 1'b1;
                    end
                    GAIN_SAR: if (sar_done) begin
                        if (gain_failed) begin
                            set_calibration_failed <= 1'b1;
                            calibrating <= 1'b0;
                            state <= IDLE;
                        end else begin
                            state <= SENSOR_WAIT;
                            index <= '0;
                            heard <= 1'b0;
                        end
                    end

                    SENSOR_WAIT: if (settled) begin
                        state <= SENSE;
                        sar_start <= 1'b1;
                    end

                    // temperature: reads until two in a row agree, the references' reading
                    SENSE: if (sar_done) begin
                        if (agreed) begin
                            index <= '0;
                            state <= SEARCH_PRESET;
                            band_code <= 3'b100;
                            dac_code <= MID_CODE;
                            ratio <= 4'd6;
                            timer <= '0;
                        end else if (unsettled) begin
                            set_calibration_failed <= 1'b1;
                            calibrating <= 1'b0;
                            state <= IDLE;
                        end else begin
                            index <= index + 3'd1;
                            sar_start <= 1'b1;
                        end
                    end

                    // band search by cycle counting at mid-window
                    SEARCH_PRESET: if (timer == 9'(PRESET_CYCLES - 1)) begin
                        state <= SEARCH_SETTLE;
                        timer <= '0;
                    end
                    SEARCH_SETTLE: if (timer == 9'(SETTLE_CYCLES - 1)) begin
                        state <= SEARCH_COUNT;
                        window_start <= 1'b1;
                    end
                    SEARCH_COUNT: if (window_done) begin
                        if (stopped) begin
                            set_calibration_failed <= 1'b1;
                            calibrating <= 1'b0;
                            state <= IDLE;
                        end else begin
                            timer <= '0;
                            if (step != 3'b001) begin
                                band_code <= decided | (step >> 1);
                                state <= SEARCH_SETTLE;
                            end else begin
                                band_code <= decided;
                                dac_code <= LOW_CODE;
                                state <= KVCO_SETTLE;
                            end
                        end
                    end

                    // the chosen band and its slower neighbour at codes 13 and 51
                    KVCO_SETTLE: if (timer == 9'(PRESET_CYCLES - 1)) begin
                        state <= KVCO_COUNT;
                        window_start <= 1'b1;
                    end
                    KVCO_COUNT: if (window_done) begin
                        timer <= '0;
                        if (stopped) begin
                            set_calibration_failed <= 1'b1;
                            calibrating <= 1'b0;
                            state <= IDLE;
                        end else if (!high_point) begin
                            dac_code <= HIGH_CODE;
                            state <= KVCO_SETTLE;
                        end else if (!candidate && base != 3'd7) begin
                            band_code <= base + 3'd1;
                            dac_code <= LOW_CODE;
                            state <= KVCO_SETTLE;
                        end else begin
                            dac_code <= MID_CODE;
                            state <= INTERPOLATE;
                        end
                    end

                    INTERPOLATE: begin
                        if (brackets) begin
                            arithmetic_start <= 1'b1;
                            state <= INTERPOLATE_WAIT;
                        end else if (candidate) begin
                            state <= CHOOSE;
                        end
                    end
                    INTERPOLATE_WAIT: if (arithmetic_done) begin
                        if (!candidate) state <= INTERPOLATE;
                        else state <= CHOOSE;
                    end
                    CHOOSE: begin
                        if (fits == 2'b00) begin
                            state <= CALIBRATION_NEXT;
                        end else begin
                            arithmetic_start <= 1'b1;
                            state <= RULE_WAIT;
                        end
                    end
                    RULE_WAIT: if (arithmetic_done) begin
                        current <= index;
                        band_code <= chosen_band;
                        dac_code <= chosen_code;
                        icp <= rule_code;
                        state <= PRESET;
                        timer <= '0;
                    end
                    CALIBRATION_NEXT: begin
                        timer <= '0;
                        if (index != 3'd6) begin
                            index <= index + 3'd1;
                            ratio <= ratio + 4'd1;
                            band_code <= 3'b100;
                            dac_code <= MID_CODE;
                            state <= SEARCH_PRESET;
                        end else begin
                            calibrating <= 1'b0;
                            state <= REQUEST;
                        end
                    end

                    // a request loads its entry, presets the filter and releases the loop
                    REQUEST: begin
                        timer <= '0;
                        if (!ratio_legal || !valid[requested]) begin
                            set_calibration_failed <= 1'b1;
                            state <= IDLE;
                        end else if (waiting) begin
                            state <= REQUEST;
                        end else if (stale[requested]) begin
                            set_calibration_needed <= 1'b1;
                            state <= IDLE;
                        end else begin
                            current <= requested;
                            ratio <= ratio_request;
                            band_code <= entry_band;
                            dac_code <= entry_dac;
                            icp <= entry_pump;
                            if (standby) state <= STANDBY_DETECTOR;
                            else if (reason == SLEEP) state <= WAKE;
                            else state <= PRESET;
                        end
                    end
                    PRESET: if (timer == 9'(PRESET_CYCLES - 1)) begin
                        state <= LOCKING;
                        timer <= '0;
                    end

                    LOCKING: begin
                        if (lock) begin
                            timer <= '0;
                            if (calibrating) begin
                                state <= CAPTURE;
                                capture_lost <= 1'b0;
                                reason <= SLOT;
                                sar_start <= 1'b1;
                            end else begin
                                state <= LOCKED;
                            end
                        end else if (expired) begin
                            set_loss_of_lock <= 1'b1;
                            if (calibrating) state <= CALIBRATION_NEXT;
                            else state <= IDLE;
                        end else if (!calibrating) begin
                            if (commanded) begin
                                state <= STARTUP;
                                timer <= 9'(STARTUP_CYCLES - 1);
                            end else if (standby) begin
                                state <= STANDBY_DETECTOR;
                                dac_code <= codes[current];
                            end else if (hop && refused) begin
                                set_calibration_failed <= 1'b1;
                            end else if (hop && needed) begin
                                set_calibration_needed <= 1'b1;
                            end else if (hop) begin
                                state <= REQUEST;
                                reason <= HOP;
                            end
                        end
                    end
                    LOCKED: begin
                        if (lost) begin
                            set_loss_of_lock <= 1'b1;
                            state <= LOCKING;
                            timer <= '0;
                        end else if (commanded) begin
                            state <= STARTUP;
                            timer <= 9'(STARTUP_CYCLES - 1);
                        end else if (hop && refused) begin
                            set_calibration_failed <= 1'b1;
                        end else if (hop && needed) begin
                            set_calibration_needed <= 1'b1;
                        end else if (hop) begin
                            // the table holds every entry's corrected code, so a hop waits for no capture
                            state <= REQUEST;
                            reason <= HOP;
                        end else if (standby || slot == 6'(SLOT_CYCLES - 1)) begin
                            // the slots take VCTRL and the temperature in turn
                            if (standby) reason <= SLEEP;
                            else if (turn && settled) reason <= TEMPERATURE;
                            else reason <= SLOT;
                            if (!standby) turn <= !turn;
                            capture_lost <= 1'b0;
                            sar_start <= 1'b1;
                            state <= CAPTURE;
                        end
                    end
                    CAPTURE: begin
                        if (ending) begin
                            sar_stop <= 1'b1;
                            state <= REQUEST;
                            reason <= HOP;
                        end else if (resting) begin
                            sar_stop <= 1'b1;
                            state <= LOCKED;
                        end else begin
                            if (lost) begin
                                capture_lost <= 1'b1;
                                set_loss_of_lock <= 1'b1;
                            end
                            if (sar_done) begin
                                if (calibrating) state <= CALIBRATION_NEXT;
                                else if (reason == SLEEP) begin
                                    state <= STANDBY_DETECTOR;
                                    dac_code <= codes[current];
                                end
                                else if (capture_lost || lost) begin
                                    state <= LOCKING;
                                    timer <= '0;
                                end else state <= LOCKED;
                            end
                        end
                    end

                    IDLE: begin
                        timer <= '0;
                        if (commanded) begin
                            state <= STARTUP;
                            timer <= 9'(STARTUP_CYCLES - 1);
                        end else if (standby) begin
                            state <= STANDBY_DETECTOR;
                            dac_code <= codes[current];
                        end else if (asked) begin
                            state <= REQUEST;
                            reason <= HOP;
                        end
                    end

                    // standby: detector reset first, then the divider, then the regulator and ring, with the
                    // buffer parked; the string's tap follows the running entry's code through any walk of it
                    STANDBY_DETECTOR: begin
                        dac_code <= codes[current];
                        state <= STANDBY_DIVIDER;
                    end
                    STANDBY_DIVIDER: begin
                        dac_code <= codes[current];
                        state <= STANDBY;
                    end
                    STANDBY: begin
                        dac_code <= codes[current];
                        if (!standby) begin
                            timer <= '0;
                            reason <= SLEEP;
                            if (commanded) begin
                                state <= STARTUP;
                            end else begin
                                state <= REQUEST;
                            end
                        end
                    end
                    WAKE: if (timer == 9'(WAKE_CYCLES - 1)) begin
                        state <= LOCKING;
                        timer <= '0;
                        reason <= SLOT;
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

    always_ff @(posedge gated_clock) begin
        case (state)
            GAIN_SAR: if (sar_done) begin
                gain <= 8'({1'b0, sar_sum} - {1'b0, GAIN_C1_CODE, 1'b0});
                kept <= '0;
                step <= 3'b100;
                trial <= 3'b100;
            end
            SEARCH_COUNT: if (window_done) begin
                kept <= decided;
                if (step != 3'b001) begin
                    step <= step >> 1;
                    trial <= decided | (step >> 1);
                end else begin
                    base <= decided;
                    candidate <= 1'b0;
                    high_point <= 1'b0;
                end
            end
            KVCO_COUNT: if (window_done) begin
                if (!high_point) begin
                    low_count[candidate] <= window_count;
                    high_point <= 1'b1;
                end else begin
                    high_count[candidate] <= window_count;
                    if (!candidate && base != 3'd7) begin
                        candidate <= 1'b1;
                        high_point <= 1'b0;
                    end else begin
                        if (!candidate) begin
                            low_count[1] <= '0;
                            high_count[1] <= '0;
                        end
                        candidate <= 1'b0;
                        fits <= '0;
                    end
                end
            end
            INTERPOLATE: if (!brackets && !candidate) candidate <= 1'b1;
            INTERPOLATE_WAIT: if (arithmetic_done) begin
                level[candidate] <= interpolated[5:0];
                fits[candidate] <= interpolated >= 7'(AIM_LOW) && interpolated <= 7'(AIM_HIGH);
                if (!candidate) candidate <= 1'b1;
            end
            CHOOSE: if (fits != 2'b00) begin
                chosen_band <= base + {2'b00, second};
                chosen_code <= level[second];
            end
            CALIBRATION_NEXT: if (index != 3'd6) begin
                kept <= '0;
                step <= 3'b100;
                trial <= 3'b100;
            end
            default: ;
        endcase

        // the reading and the entries' references, slopes and curvatures
        if (sensed) last_read <= captured;
        if (agreed) reading <= captured;
        for (int k = 0; k < 7; k++) begin
            if (latching[k]) begin
                references[k] <= codes[k];
                reference_readings[k] <= reading;
            end
        end
        if (launch) begin
            job <= next_job;
            job_walks <= !unsloped[next_job];
        end
        if (sloped && running) slopes[job] <= slope_result;
        if (finished && !job_walks) curves[job] <= curve_result;

        // cycles of dac_en high, cleared in the last gated cycle before dac_en falls
        if (!dac_en || !drive[2]) powered <= '0;
        else if (!settled) powered <= powered + 1'b1;
    end

    // drive of the analog side, one register stage behind the state
    always_comb begin
        // pfd_rst div_rst preset presetc1 cp_en reg_en ring_en dac_en lock_run sense
        case (state)
            OFF:                                  drive = 10'b1100_0000_00;
            STARTUP, IDLE, CALIBRATION_NEXT, SENSOR_WAIT: drive = 10'b1100_1111_00;
            // a wake's request starts the preset with the regulator
            REQUEST:                              drive = {2'b11, reason == SLEEP, 7'b0_1111_00};
            SENSE:                                drive = 10'b1100_1111_01;
            GAIN_PRESET, PRESET, WAKE, SEARCH_PRESET: drive = 10'b1110_1111_00;
            GAIN_SAMPLE:                          drive = 10'b1111_1111_00;
            GAIN_SETTLE, GAIN_SAR:                drive = 10'b0101_1111_00;
            SEARCH_SETTLE, SEARCH_COUNT, KVCO_SETTLE, KVCO_COUNT,
            INTERPOLATE, INTERPOLATE_WAIT, CHOOSE, RULE_WAIT: drive = 10'b1010_1111_00;
            LOCKING, LOCKED:                      drive = 10'b0000_1111_10;
            CAPTURE:                              drive = {9'b0000_1111_1, reason == TEMPERATURE};
            STANDBY_DETECTOR:                     drive = 10'b1000_1111_00;
            STANDBY_DIVIDER:                      drive = 10'b1100_1111_00;
            STANDBY:                              drive = 10'b1100_1001_00;
            default:                              drive = 10'b1100_0000_00;
        endcase
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            {pfd_rst, div_rst, preset, presetc1, cp_en, reg_en, ring_en, dac_en, lock_run, sense} <= 10'b1100_0000_00;
            locked_state <= 1'b0;
            awake <= 1'b1;
        end else begin
            {pfd_rst, div_rst, preset, presetc1, cp_en, reg_en, ring_en, dac_en, lock_run, sense} <= drive;
            locked_state <= (state == LOCKED || state == CAPTURE) && !calibrating && lock && !lost && !capture_lost;
            // the gated flops stop one cycle into standby, or once the unit has no job left, and run again from the
            // cycle after the wake request
            awake <= !(state == STANDBY && standby && !busy);
        end
    end

    // STATUS and locked follow the request from the cycle it is registered: a calibration owed after reset or
    // by command reads calibrating, and a hop leaves the locked state at once
    logic owed;
    assign owed = calibrating || commanded || start_calibration || (calibration_pending && !override);
    assign locked = locked_state && (state == LOCKED || state == CAPTURE) && !leaving && !owed;

    always_comb begin
        case (state)
            STANDBY_DETECTOR, STANDBY_DIVIDER, STANDBY: status_state = 4'd7;
            OFF:                                   status_state = enable && owed ? 4'd2 : 4'd0;
            STARTUP:                               status_state = owed ? 4'd2 : 4'd1;
            PRESET, REQUEST, WAKE:                 status_state = calibrating ? 4'd2 : 4'd3;
            LOCKING:                               status_state = owed ? 4'd2 : leaving ? 4'd3 : 4'd4;
            LOCKED, CAPTURE:                       status_state = owed ? 4'd2 : leaving ? 4'd3 : locked ? 4'd5 : 4'd4;
            IDLE:                                  status_state = owed ? 4'd2 : 4'd6;
            default:                               status_state = 4'd2;
        endcase
    end
endmodule
