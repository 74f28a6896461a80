module apb_registers (
    input  logic        clock,
    input  logic        reset_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        enable,
    output logic        standby,
    output logic [3:0]  ratio,
    output logic        override,
    output logic        request,
    output logic        start_calibration,
    output logic [7:0]  window_length,
    output logic [3:0]  windows_needed,

    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        set_loss_of_lock,
    input  logic        set_drift,
    input  logic        set_calibration_failed,
    input  logic        set_calibration_needed,

    output logic [6:0]  valid,
    output logic [6:0]  stale,
    output logic [6:0][2:0] band,
    output logic [6:0][5:0] dac,
    output logic        table_write,
    output logic [2:0]  written_entry,
    input  logic        clear_table,
    input  logic [2:0]  entry_index,
    output logic [13:0] entry,
    input  logic        entry_write,
    input  logic [15:0] entry_word
);
    localparam logic [7:0] CTRL = 8'h00;
    localparam logic [7:0] STATUS = 8'h04;
    localparam logic [7:0] LOCKCFG = 8'h08;
    localparam logic [7:0] TABLE = 8'h10;

    logic            loss_of_lock;
    logic            drift;
    logic            calibration_failed;
    logic            calibration_needed;
    logic [12:0]     unused_data;
    logic            write;
    logic            in_table;
    logic [2:0]      address_entry;

    // band, DAC and pump codes: no reset, so an entry reads its fields only once something has written it
    logic [6:0][4:0] pump;
    logic [6:0]      written;

    assign unused_data = {pwdata[31:21], pwdata[15:14]};
    assign pready = 1'b1;
    assign pslverr = 1'b0;
    assign write = psel && penable && pwrite;
    assign in_table = paddr >= TABLE && paddr < TABLE + 8'd28 && paddr[1:0] == 2'b00;
    assign address_entry = 3'((paddr - TABLE) >> 2);
    assign table_write = write && in_table;
    assign written_entry = address_entry;
    assign entry = {band[entry_index], dac[entry_index], pump[entry_index]};

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            enable <= 1'b1;
            standby <= 1'b0;
            ratio <= 4'd12;
            override <= 1'b0;
            request <= 1'b0;
            start_calibration <= 1'b0;
            window_length <= 8'd32;
            windows_needed <= 4'd4;
            loss_of_lock <= 1'b0;
            drift <= 1'b0;
            calibration_failed <= 1'b0;
            calibration_needed <= 1'b0;
            valid <= '0;
            stale <= '0;
            written <= '0;
        end else begin
            request <= 1'b0;
            start_calibration <= 1'b0;

            // sticky flags: set by the sequencer, cleared by writing one
            loss_of_lock <= set_loss_of_lock || (loss_of_lock && !(write && paddr == STATUS && pwdata[5]));
            drift <= set_drift || (drift && !(write && paddr == STATUS && pwdata[6]));
            calibration_failed <= set_calibration_failed
                || (calibration_failed && !(write && paddr == STATUS && pwdata[7]));
            calibration_needed <= set_calibration_needed
                || (calibration_needed && !(write && paddr == STATUS && pwdata[8]));

            if (write && paddr == CTRL) begin
                enable <= pwdata[0];
                standby <= pwdata[1];
                ratio <= pwdata[7:4];
                start_calibration <= pwdata[8];
                override <= pwdata[9];
                request <= 1'b1;
            end
            if (write && paddr == LOCKCFG) begin
                window_length <= pwdata[7:0];
                windows_needed <= pwdata[11:8];
            end

            // the sequencer's write lands first, software's entry on top of it
            if (clear_table) begin
                valid <= '0;
                stale <= '0;
            end
            if (entry_write) begin
                valid[entry_index] <= entry_word[15];
                stale[entry_index] <= entry_word[14];
                written[entry_index] <= 1'b1;
            end
            if (write && in_table) begin
                valid[address_entry] <= pwdata[0];
                stale[address_entry] <= pwdata[1];
                written[address_entry] <= 1'b1;
            end
        end
    end

    always_ff @(posedge clock) begin
        for (int k = 0; k < 7; k++) begin
            if (write && in_table && address_entry == 3'(k)) begin
                band[k] <= pwdata[6:4];
                dac[k] <= pwdata[13:8];
                pump[k] <= pwdata[20:16];
            end else if (entry_write && entry_index == 3'(k)) begin
                {band[k], dac[k], pump[k]} <= entry_word[13:0];
            end
        end
    end

    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            if (paddr == CTRL) begin
                prdata = {22'b0, override, 1'b0, ratio, 2'b0, standby, enable};
            end else if (paddr == STATUS) begin
                prdata = {16'b0, valid, calibration_needed, calibration_failed, drift, loss_of_lock, locked, state};
            end else if (paddr == LOCKCFG) begin
                prdata = {20'b0, windows_needed, window_length};
            end else if (in_table && written[address_entry]) begin
                prdata = {11'b0, pump[address_entry], 2'b0, dac[address_entry], 1'b0, band[address_entry], 2'b0,
                          stale[address_entry], valid[address_entry]};
            end else if (in_table) begin
                prdata = {30'b0, stale[address_entry], valid[address_entry]};
            end
        end
    end
endmodule
