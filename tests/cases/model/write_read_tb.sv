`timescale 1ns / 1ps

// Writes two words, reads one back and prints DOUT around the read, through a write and idle cycles,
// then the VDD current of two back-to-back writes
module write_read_tb;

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

    task automatic access(logic write, int row, logic [15:0] data);
        @(negedge CLK);
        CE = 1'b1;
        WE = write;
        ADDR = 4'(row);
        DIN = data;
        @(negedge CLK);
        CE = 1'b0;
        WE = 1'b0;
    endtask

    real edge_time;

    initial begin
        #15 RSTN = 1'b1;
        wait (READY);
        access(1'b1, 9, 16'h3c5a);
        access(1'b1, 2, 16'hffff);

        // read of row 9, taken at the next rising edge
        @(negedge CLK);
        CE = 1'b1;
        ADDR = 4'd9;
        @(posedge CLK);
        edge_time = $realtime;
        #1 $display("before = %0d", DOUT === 16'h3c5a);
        @(negedge CLK);
        CE = 1'b0;
        $display("after = %0d", DOUT === 16'h3c5a);

        access(1'b1, 9, 16'h0000);
        repeat (3) @(negedge CLK);
        $display("held = %0d", DOUT === 16'h3c5a);

        // two writes on consecutive edges, each drawing its access charge from VDD
        CE = 1'b1;
        WE = 1'b1;
        ADDR = 4'd1;
        @(negedge CLK);
        $display("first_access_current = %0d", I_VDD > 100e-6);
        ADDR = 4'd3;
        @(negedge CLK);
        CE = 1'b0;
        WE = 1'b0;
        $display("second_access_current = %0d", I_VDD > 100e-6);
        @(negedge CLK);
        $display("idle_current = %0d", I_VDD < 1e-6);
        $finish;
    end

endmodule
