// Reset test of the calibration logic

`timescale 1ns / 1ps

module mic_cal_reset_tb;

    localparam time HalfPeriod = 500;
    localparam int CalibrationCycles = 288;
    localparam int ReportLimit = 20;

    // The search keeps code 19 against this comparator
    localparam logic [4:0] TripCode = 5'd19;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       preset;
    logic       az;
    logic       inj;
    logic       strobe;
    logic [4:0] code;
    logic       cal_done;

    logic       comparator_known = 1'b0;
    string      phase = "reset from time 0";
    int         unknown_outputs = 0;
    int         phase_unknowns = 0;
    int         samples = 0;
    int         reports = 0;
    int         calibrations = 0;

    mic_cal dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .preset  (preset),
        .az      (az),
        .inj     (inj),
        .strobe  (strobe),
        .code    (code),
        .cal_done(cal_done)
    );

    always #HalfPeriod clk = ~clk;

    // Drive the comparator from the trial code once it is known
    // A lower code gives more gain, so the step stays above the threshold up to TripCode.
    always @* begin
        if (comparator_known) cmp = (code <= TripCode);
        else cmp = 1'bx;
    end

    // Count unknown output bits at one instant
    task automatic sample();
        logic [9:0] outputs;
        int unknown;
        outputs = {cal_done, code, preset, az, inj, strobe};
        unknown = 0;
        for (int i = 0; i < 10; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        samples++;
        if (unknown > 0 && reports < ReportLimit) begin
            $display({"reset_tb: %0d unknown at %0t, %s: ",
                      "cal_done %b code %b preset %b az %b inj %b strobe %b"},
                     unknown, $time, phase, cal_done, code, preset, az, inj, strobe);
            reports++;
        end
        unknown_outputs += unknown;
        phase_unknowns += unknown;
    endtask

    // Sample a quarter period after every clock edge
    always @(clk) begin
        #(HalfPeriod / 2) sample();
    end

    // Sample right after every reset edge
    always @(rst_n) begin
        #1 sample();
    end

    task automatic end_phase(string next);
        $display("reset_tb: %s: %0d unknown output bits", phase, phase_unknowns);
        phase_unknowns = 0;
        phase = next;
    endtask

    task automatic wait_cycles(int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // Wait for cal_done within the calibration time and count the calibration
    task automatic finish_calibration();
        fork
            begin
                wait (cal_done === 1'b1);
                calibrations++;
                $display("reset_tb: cal_done at %0t, code %0d", $time, code);
            end
            begin
                wait_cycles(CalibrationCycles + 4);
            end
        join_any
        disable fork;
    endtask

    // Release reset in the low phase of the clock
    task automatic release_reset();
        @(negedge clk);
        #(HalfPeriod / 3) rst_n = 1'b1;
    endtask

    initial begin
        $timeformat(-6, 3, " us", 0);

        // Assert reset from time 0 with the comparator unknown
        // The update is nonblocking, so the flops already wait on the edge from X to 0.
        rst_n <= 1'b0;
        #1 sample();
        wait_cycles(10);
        comparator_known = 1'b1;
        wait_cycles(10);

        // Release and run the whole calibration, then the gated clock
        end_phase("first calibration");
        release_reset();
        finish_calibration();
        end_phase("gated clock after the first calibration");
        wait_cycles(600);

        // Pulse reset in the second trial of a new search, comparator unknown
        end_phase("second calibration up to the reset pulse");
        comparator_known = 1'b0;
        rst_n = 1'b0;
        wait_cycles(3);
        comparator_known = 1'b1;
        release_reset();
        wait_cycles(128 + 32 + 12);
        #(HalfPeriod + HalfPeriod / 2);
        end_phase("reset pulsed in the search");
        comparator_known = 1'b0;
        rst_n = 1'b0;
        wait_cycles(5);
        end_phase("calibration after the pulse");
        comparator_known = 1'b1;
        release_reset();
        finish_calibration();
        wait_cycles(40);

        // Report
        end_phase("end");
        $display("reset_tb: %0d samples, %0d calibrations finished", samples, calibrations);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
