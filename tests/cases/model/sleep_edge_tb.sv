`timescale 1ns / 1ps

// A read taken at the edge that samples SLEEP=1, and writes offered while READY is low
module sleep_edge_tb;

    logic        CLK = 1'b0, RSTN = 1'b0, SLEEP = 1'b0, CE = 1'b0, WE = 1'b0;
    logic [3:0]  ADDR = '0;
    logic [15:0] DIN = '0;
    logic [15:0] DOUT;
    logic        READY;
    logic [1:0]  TRIM = 2'd1;
    real         VDD = 1.2, VDDR = 1.2, VREF = 0.45, IBIAS = 10e-9;
    real         VCELL, I_VDD, I_VDDR;

    rsram dut (.*);

    always #5 CLK = ~CLK;

    initial begin
        #15 RSTN = 1'b1;
        $display("reset_dout_known = %0d", !$isunknown(DOUT));
        wait (READY);
        @(negedge CLK);
        CE = 1'b1;
        WE = 1'b1;
        ADDR = 4'd4;
        DIN = 16'h1234;

        // read of row 4 at the same edge as SLEEP=1
        @(negedge CLK);
        WE = 1'b0;
        SLEEP = 1'b1;
        @(negedge CLK);
        $display("read_at_sleep = %0d", DOUT === 16'h1234);

        // a write offered through BLOCK, OPEN and a short DISCHARGE, and at the WAKE edge
        WE = 1'b1;
        DIN = 16'hffff;
        repeat (3) @(negedge CLK);
        SLEEP = 1'b0;
        wait (READY);
        @(negedge CLK);
        WE = 1'b0;
        @(negedge CLK);
        CE = 1'b0;
        $display("write_while_not_ready_ignored = %0d", DOUT === 16'h1234);
        $display("vcell_restored = %0d", VCELL > 1.17);
        $finish;
    end

endmodule
