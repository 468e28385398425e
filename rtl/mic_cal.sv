// Gain calibration sequencer

module mic_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       preset,
    output logic       az,
    output logic       inj,
    output logic       strobe,
    output logic [4:0] code,
    output logic       cal_done
);

    localparam int PresetCycles = 128;
    localparam int BitCycles = 32;
    localparam int TotalCycles = PresetCycles + 5 * BitCycles;

    // Strobe 3 us after autozero opens
    // Sound moves the input between the end of autozero and the strobe, so the window is kept as
    // short as the PGA's settling allows.
    localparam logic [4:0] AzEnd = 5'd8;
    localparam logic [4:0] InjStart = 5'd9;
    localparam logic [4:0] InjEnd = 5'd30;
    localparam logic [4:0] StrobeStart = 5'd11;
    localparam logic [4:0] StrobeEnd = 5'd13;
    localparam logic [4:0] Decide = 5'd13;

    logic [8:0] count;
    logic [8:0] next_count;
    logic       gated_clk;
    logic       clock_enable;

    // Gate the clock after the search
    // The enable is latched while clk is low, so the AND gate never sees it
    // change during the high phase and the gated clock cannot glitch.
    always_latch begin
        if (!clk) clock_enable = !cal_done;
    end

    assign gated_clk = clk & clock_enable;

    // Split the count into bit and cycle
    // An 8-bit offset is enough because the search spans 160 counts.
    logic       search_now;
    logic       search_next;
    logic [7:0] offset_now;
    logic [7:0] offset_next;
    logic [4:0] cycle_now;
    logic [4:0] cycle_next;
    logic [2:0] bit_now;
    logic [2:0] bit_next;

    assign next_count = count + 9'd1;

    assign search_now  = count >= 9'(PresetCycles) && count < 9'(TotalCycles);
    assign search_next = next_count >= 9'(PresetCycles) && next_count < 9'(TotalCycles);
    assign offset_now  = count[7:0] - 8'(PresetCycles);
    assign offset_next = next_count[7:0] - 8'(PresetCycles);
    assign cycle_now   = offset_now[4:0];
    assign cycle_next  = offset_next[4:0];
    assign bit_now     = 3'd4 - offset_now[7:5];
    assign bit_next    = 3'd4 - offset_next[7:5];

    // Step the sequence
    // Every output is decoded from next_count and registered, so each
    // output changes on the edge that starts its cycle and never glitches.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            count    <= '0;
            preset   <= 1'b1;
            az       <= 1'b1;
            inj      <= 1'b0;
            strobe   <= 1'b0;
            code     <= 5'd16;
            cal_done <= 1'b0;
        end else begin
            count <= next_count;

            if (search_next) begin
                preset <= 1'b0;
                az     <= cycle_next < AzEnd;
                inj    <= cycle_next >= InjStart && cycle_next < InjEnd;
                strobe <= cycle_next >= StrobeStart && cycle_next < StrobeEnd;
            end else if (next_count == 9'(TotalCycles)) begin
                preset   <= 1'b0;
                az       <= 1'b0;
                inj      <= 1'b0;
                strobe   <= 1'b0;
                cal_done <= 1'b1;
            end

            // Try the next bit
            if (search_next && cycle_next == 5'd0) begin
                code[bit_next] <= 1'b1;
            end

            // Clear the bit when the step stayed below the threshold
            // cmp crosses from the avdd domain without a synchronizer. The
            // comparator's SR latch holds it from the strobe on, so it is stable
            // one cycle before this edge and the path can be treated as false.
            if (search_now && cycle_now == Decide && !cmp) begin
                code[bit_now] <= 1'b0;
            end
        end
    end

endmodule
