// Reset test of the trim sequencer

`timescale 1ns / 1ps

module reset_test;

    `include "sequencer_harness.svh"

    int          unknown = 0;
    int          samples = 0;

    // Count unknown output bits at both clock edges
    task automatic check(string phase);
        logic [43:0] outputs;
        outputs = {uut, trim, cal_en, cmp_clk, clk_en, cal_busy, table_data, table_valid, table_done};
        samples++;
        if ($isunknown(outputs)) begin
            unknown += $countbits(outputs, 'x, 'z);
            $display("unknown output during %s at %0t ns: %b", phase, $time, outputs);
        end
    endtask

    task automatic check_cycles(int cycles, string phase);
        repeat (cycles) begin
            @(posedge clk) #1 check(phase);
            @(negedge clk) #1 check(phase);
        end
    endtask

    initial begin
        $display("reset asserted with every register unknown");
        repeat (2) @(posedge clk);
        check_cycles(4, "reset");

        $display("reset released, idle for 40 cycles");
        @(negedge clk) rst_n = 1'b1;
        check_cycles(40, "idle");

        $display("reset during a trim");
        @(negedge clk) cal_start = 1'b1;
        @(negedge clk) cal_start = 1'b0;
        repeat (100) @(posedge clk);
        @(negedge clk) rst_n = 1'b0;
        check_cycles(4, "reset in a trim");
        if (table_done !== 1'b0 || cal_busy !== 1'b0 || cal_en !== 1'b0) begin
            unknown++;
            $display("reset left the trim running");
        end

        $display("checked %0d samples", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
