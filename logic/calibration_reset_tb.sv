// Calibration reset test

`timescale 1ns / 1ps

module calibration_reset_tb;

    logic       clk;
    logic       en;
    logic       ready;
    logic       slope;
    logic [5:0] trim;
    logic       cal_sel;
    logic       cal_done;

    logic   checking;
    integer unknown_outputs;
    integer checks;
    integer slope_half_ns;

    calibration dut (
        .clk      (clk),
        .en       (en),
        .ready    (ready),
        .slope    (slope),
        .trim     (trim),
        .cal_sel  (cal_sel),
        .cal_done (cal_done)
    );

    // Clock at 1 MHz
    initial begin
        clk = 1'bx;
        #1;
        clk = 1'b0;
        forever #500 clk = ~clk;
    end

    // Drive SLOPE as a square wave, or hold it when the half period is zero
    // Edges at 49 kHz give about 250 counts in a window, so the search ends.
    initial begin
        slope = 1'b0;
        forever begin
            if (slope_half_ns > 0) begin
                #(slope_half_ns) slope = ~slope;
            end else begin
                slope = 1'b0;
                #1000;
            end
        end
    end

    // Count unknown outputs at every clock edge and output change
    // The reduction XOR is X when any bit is X or Z. It replaces $isunknown,
    // which Icarus 13 reports true for a fully known concatenation.
    task automatic check_outputs(input string where);
        if (checking) begin
            checks = checks + 1;
            if ((^{trim, cal_sel, cal_done}) === 1'bx) begin
                unknown_outputs = unknown_outputs + 1;
                if (unknown_outputs <= 10)
                    $display("logic_reset: unknown output at %0t ns (%s): trim=%b cal_sel=%b cal_done=%b",
                             $time, where, trim, cal_sel, cal_done);
            end
        end
    endtask

    always @(posedge clk or negedge clk) check_outputs("clock edge");
    always @(trim or cal_sel or cal_done) check_outputs("output change");

    // Check the outputs while a reset is held and once it is released
    task automatic hold_reset(input string name, input logic en_level, input logic ready_level);
        $display("logic_reset: %s at %0.3f ms, state %0d, trim %b", name, $realtime / 1e6, dut.state, trim);
        en    = en_level;
        ready = ready_level;
        #10000;
        check_outputs(name);
        en    = 1'b1;
        ready = 1'b1;
        #5000;
        check_outputs(name);
    endtask

    // Wait for CAL_DONE within a limit of clock cycles
    task automatic wait_done(input string name);
        integer cycles;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < 40000) begin
            @(posedge clk);
            cycles = cycles + 1;
        end
        $display("logic_reset: %s after %0d cycles, cal_done %b, cal_sel %b, trim %b",
                 name, cycles, cal_done, cal_sel, trim);
    endtask

    // Sequence the resets
    initial begin
        unknown_outputs = 0;
        checks          = 0;
        checking        = 1'b0;
        slope_half_ns   = 0;
        en              = 1'bx;
        ready           = 1'bx;

        // Power up with EN tied high and READY low until the bias starts
        $display("logic_reset: power-up with EN high and READY low");
        #1;
        en    = 1'b1;
        ready = 1'b0;
        #1;
        checking = 1'b1;
        #20000;
        ready         = 1'b1;
        slope_half_ns = 10204;

        // Reset by each input during the search
        #5000000;
        hold_reset("EN low during the search", 1'b0, 1'b1);
        #3000000;
        hold_reset("READY low during the search", 1'b1, 1'b0);
        #7000000;
        hold_reset("EN and READY low during the search", 1'b0, 1'b0);

        // Reset by each input once the search has ended
        wait_done("search ended");
        #5000;
        hold_reset("EN low after CAL_DONE", 1'b0, 1'b1);
        wait_done("search ended");
        #5000;
        hold_reset("READY low after CAL_DONE", 1'b1, 1'b0);
        wait_done("search ended");
        #5000;
        hold_reset("EN and READY low after CAL_DONE", 1'b0, 1'b0);

        // Reset once a lost SLOPE has stopped the search
        slope_half_ns = 0;
        #12000000;
        hold_reset("EN low after the search stopped", 1'b0, 1'b1);
        #100000;

        $display("logic_reset: %0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
