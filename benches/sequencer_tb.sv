`timescale 1ns / 1ps

// Self-checking bench of the sleep and wake sequencer inside the real-number model of rsram
module sequencer_tb;

    localparam real PERIOD = 10.0;
    localparam real HOLD = 1.0;                 // inputs change this long after a rising edge
    localparam real RESTORED = 0.030;           // READY needs VCELL this close to VDDR
    localparam int  DISCHARGE_CYCLES = 4;

    // state codes of rsram_seq, in the order of its enum
    localparam logic [2:0] WAKE = 3'd0, ACTIVE = 3'd1, BLOCK = 3'd2, OPEN = 3'd3, DISCHARGE = 3'd4,
                           RETAIN = 3'd5;

    logic        CLK, RSTN, SLEEP, CE, WE;
    logic [3:0]  ADDR;
    logic [15:0] DIN;
    logic [15:0] DOUT;
    logic        READY;
    logic [1:0]  TRIM;
    real         VDD = 1.2, VDDR = 1.2, VREF = 0.45, IBIAS = 10e-9;
    real         VCELL, I_VDD, I_VDDR;

    rsram dut (.*);

    int failures = 0;
    int reset_unknowns = 0;

    task automatic fail(input string message);
        $display("FAIL %0.1f ns: %s", $realtime, message);
        failures++;
    endtask

    function automatic string state_name(input logic [2:0] state);
        case (state)
            WAKE:      return "WAKE";
            ACTIVE:    return "ACTIVE";
            BLOCK:     return "BLOCK";
            OPEN:      return "OPEN";
            DISCHARGE: return "DISCHARGE";
            RETAIN:    return "RETAIN";
            default:   return $sformatf("%b", state);
        endcase
    endfunction

    // clock, stopped low while clock_on is low
    logic clock_on = 1'b0;

    initial begin
        CLK = 1'bx;
        #2 CLK = 1'b0;
        forever begin
            #(PERIOD / 2) if (clock_on) CLK = 1'b1;
            #(PERIOD / 2) CLK = 1'b0;
        end
    end

    task automatic step(input int cycles = 1);
        repeat (cycles) @(posedge CLK);
        #(HOLD);
    endtask

    task automatic stop_clock(input real duration);
        clock_on = 1'b0;
        #(duration);
        clock_on = 1'b1;
    endtask

    // sequencer outputs of each state, from the architecture's sequence table
    function automatic logic [5:0] outputs_of(input logic [2:0] state);
        // READY, ACC_EN, SLP_BL, REG_EN, HDR_OFF, DIS
        case (state)
            WAKE:      return 6'b000000;
            ACTIVE:    return 6'b110000;
            BLOCK:     return 6'b001100;
            OPEN:      return 6'b001110;
            DISCHARGE: return 6'b001111;
            RETAIN:    return 6'b001110;
            default:   return 6'bxxxxxx;
        endcase
    endfunction

    function automatic logic [5:0] outputs();
        return {dut.seq.READY, dut.seq.ACC_EN, dut.seq.SLP_BL, dut.seq.REG_EN, dut.seq.HDR_OFF, dut.seq.DIS};
    endfunction

    task automatic expect_state(input logic [2:0] state);
        if (dut.seq.state !== state)
            fail($sformatf("state %s, expected %s", state_name(dut.seq.state), state_name(state)));
        else if (outputs() !== outputs_of(state))
            fail($sformatf("outputs READY ACC_EN SLP_BL REG_EN HDR_OFF DIS are %b in %s, expected %b",
                           outputs(), state_name(state), outputs_of(state)));
        if (READY !== (state == ACTIVE))
            fail($sformatf("READY is %b in %s", READY, state_name(state)));
    endtask

    // checked all the time
    logic checking = 1'b0;

    // The header and the discharge stack must never be on together. Checked 1 ps after each change,
    // because in the zero-delay gate netlist two flops of one edge update one after the other.
    always @(dut.seq.DIS, dut.seq.HDR_OFF) begin
        #0.001;
        if (checking && dut.seq.DIS === 1'b1 && dut.seq.HDR_OFF !== 1'b1)
            fail("DIS high while HDR_OFF is low");
    end

    always @(posedge READY) begin
        if (checking && VDDR - VCELL > RESTORED)
            fail($sformatf("READY rose with VCELL %0.4f V against VDDR %0.4f V", VCELL, VDDR));
    end

    always @(posedge CLK) begin
        if (checking && READY === 1'b1 && VDDR - VCELL > RESTORED)
            fail($sformatf("READY high at a clock edge with VCELL %0.4f V", VCELL));
    end

    // length of DISCHARGE and of the DIS pulse in each sleep entry, counted after each edge
    int discharge_cycles = 0;
    int dis_cycles = 0;
    logic [2:0] state_before = WAKE;

    always @(posedge CLK) begin
        #(HOLD / 2);
        if (checking && RSTN === 1'b1) begin
            if (dut.seq.state === DISCHARGE) begin
                discharge_cycles++;
            end else begin
                if (dut.seq.state === RETAIN && state_before === DISCHARGE && discharge_cycles != DISCHARGE_CYCLES)
                    fail($sformatf("%0d DISCHARGE cycles before RETAIN", discharge_cycles));
                discharge_cycles = 0;
            end
            if (dut.seq.DIS === 1'b1) begin
                dis_cycles++;
            end else begin
                if (dis_cycles > 0 && dut.seq.state === RETAIN && dis_cycles != DISCHARGE_CYCLES)
                    fail($sformatf("DIS high for %0d cycles before RETAIN", dis_cycles));
                dis_cycles = 0;
            end
        end else begin
            discharge_cycles = 0;
            dis_cycles = 0;
        end
        state_before = dut.seq.state;
    end

    // memory image and accesses
    logic [15:0] image [16];
    logic [15:0] last_read;

    function automatic logic [15:0] pattern(input int address, input int round);
        return 16'(16'hA5C3 ^ (address * 16'h0911) ^ (round * 16'h3C5A));
    endfunction

    task automatic idle();
        CE = 1'b0;
        WE = 1'b0;
        ADDR = 4'd0;
        DIN = 16'h0000;
    endtask

    task automatic write(input int address, input logic [15:0] data);
        CE = 1'b1;
        WE = 1'b1;
        ADDR = 4'(address);
        DIN = data;
        image[address] = data;
    endtask

    task automatic read(input int address);
        CE = 1'b1;
        WE = 1'b0;
        ADDR = 4'(address);
        DIN = ~image[address];
        last_read = image[address];
    endtask

    // The access set here is sampled while READY is low and must be dropped: a write of the inverse
    // word, or a read of another word that must leave DOUT as it was.
    int stray = 0;

    task automatic stray_access();
        CE = 1'b1;
        WE = stray[0];
        ADDR = 4'(stray * 5);
        DIN = ~image[4'(stray * 5)];
        stray++;
    endtask

    task automatic check_dout(input string when);
        if (DOUT !== last_read)
            fail($sformatf("DOUT %h, expected %h %s", DOUT, last_read, when));
    endtask

    task automatic fill(input int round);
        for (int address = 0; address < 16; address++) begin
            write(address, pattern(address, round));
            step();
        end
        idle();
    endtask

    // every word read back, one read a cycle, each checked 3 ns after its edge
    task automatic read_back(input string when);
        for (int address = 0; address < 16; address++) begin
            read(address);
            step();
            #3;
            check_dout($sformatf("reading word %0d %s", address, when));
        end
        idle();
    endtask

    // sleep entry from ACTIVE up to the given state, with the access at the SLEEP edge, stray
    // accesses after it and the clock stopped for a while in each state listed in stop_in
    task automatic enter_sleep(input logic [2:0] final_state, input int final_cycle, input logic [5:0] stop_in,
                               input int round);
        expect_state(ACTIVE);
        SLEEP = 1'b1;
        if (round % 2) begin
            write(round % 16, pattern(round % 16, round + 100));
        end else begin
            read(round % 16);
        end
        if (stop_in[ACTIVE]) begin
            stop_clock(55.0);
            expect_state(ACTIVE);
        end
        step();
        if (round % 2 == 0) begin
            #3 check_dout("after the read at the SLEEP edge");
        end

        for (logic [2:0] state = BLOCK; state <= RETAIN; state++) begin
            int cycles;
            cycles = state == DISCHARGE ? (state == final_state ? final_cycle : DISCHARGE_CYCLES) : 1;
            for (int cycle = 1; cycle <= cycles; cycle++) begin
                expect_state(state);
                check_dout($sformatf("in %s", state_name(state)));
                stray_access();
                if (stop_in[state]) begin
                    stop_clock(state == RETAIN ? 5000.0 : 55.0);
                    expect_state(state);
                end
                if (state == final_state && cycle == cycles) return;
                step();
            end
        end
    endtask

    task automatic wake(input string when);
        SLEEP = 1'b0;
        step();
        expect_state(WAKE);
        check_dout("in WAKE");
        stray_access();
        step();
        expect_state(ACTIVE);
        idle();
        step();
        read_back(when);
    endtask

    // RSTN asserted between edges in the given state, then released after the next edge
    task automatic reset_in(input logic [2:0] state, input int round);
        if (state == ACTIVE) begin
            expect_state(ACTIVE);
        end else if (state == WAKE) begin
            enter_sleep(BLOCK, 0, 6'b000000, round);
            SLEEP = 1'b0;
            step();
            expect_state(WAKE);
        end else begin
            enter_sleep(state, 2, 6'b000000, round);
        end
        #2 RSTN = 1'b0;
        #1;
        expect_state(WAKE);
        SLEEP = 1'b0;
        idle();
        step();
        expect_state(WAKE);
        RSTN = 1'b1;
        step();
        expect_state(ACTIVE);
        step();
        read_back($sformatf("after a reset in %s", state_name(state)));
    endtask

    // reset with every input unknown or toggling
    // sequencer outputs, and the model's READY and DOUT, whose latch powers up holding zeros
    task automatic count_unknowns(input string when);
        logic [6:0] values;
        string names [7];
        names = '{"READY", "ACC_EN", "SLP_BL", "REG_EN", "HDR_OFF", "DIS", "model READY"};
        values = {outputs(), READY};
        for (int index = 0; index < 7; index++) begin
            if (values[6 - index] !== 1'b0 && values[6 - index] !== 1'b1) begin
                $display("UNKNOWN %0.1f ns: %s is %b %s", $realtime, names[index], values[6 - index], when);
                reset_unknowns++;
            end
        end
        if (^DOUT === 1'bx) begin
            $display("UNKNOWN %0.1f ns: DOUT is %b %s", $realtime, DOUT, when);
            reset_unknowns++;
        end
    endtask

    int seed = 7;

    task automatic reset_test();
        logic [15:0] noise;
        SLEEP = 1'bx;
        CE = 1'bx;
        WE = 1'bx;
        ADDR = 4'bx;
        DIN = 16'bx;
        TRIM = 2'bx;
        RSTN = 1'bx;
        #3 RSTN = 1'b0;
        clock_on = 1'b1;
        repeat (6) begin
            #(PERIOD / 4);
            noise = 16'($urandom(seed));
            SLEEP = noise[0] ? 1'bx : noise[1];
            CE = noise[2] ? 1'bx : noise[3];
            WE = noise[4] ? 1'bx : noise[5];
            ADDR = noise[6] ? 4'bx : noise[11:8];
            DIN = noise[7] ? 16'bx : noise;
        end
        step(2);
        SLEEP = 1'bx;
        CE = 1'bx;
        WE = 1'bx;
        count_unknowns("while RSTN is low");
        RSTN = 1'b1;
        #1;
        count_unknowns("after RSTN is released");
        TRIM = 2'd1;
        SLEEP = 1'b0;
        idle();
    endtask

    initial begin
        reset_test();

        // up from reset and written
        step();
        expect_state(ACTIVE);
        checking = 1'b1;
        fill(0);
        step();
        read_back("after the first fill");

        // whole sleeps, the second with the clock stopped in every state of the entry
        enter_sleep(RETAIN, DISCHARGE_CYCLES, 6'b000000, 1);
        step(3);
        expect_state(RETAIN);
        wake("after a sleep");
        enter_sleep(RETAIN, DISCHARGE_CYCLES, 6'b111110, 2);
        wake("after a sleep with the clock stopped in every state");

        // SLEEP released in each state of the entry, and in each DISCHARGE cycle
        enter_sleep(BLOCK, 0, 6'b000000, 3);
        wake("after a release in BLOCK");
        enter_sleep(OPEN, 0, 6'b000000, 4);
        wake("after a release in OPEN");
        for (int cycle = 1; cycle <= DISCHARGE_CYCLES; cycle++) begin
            enter_sleep(DISCHARGE, cycle, 6'b000000, 4 + cycle);
            wake($sformatf("after a release in DISCHARGE cycle %0d", cycle));
        end
        enter_sleep(RETAIN, DISCHARGE_CYCLES, 6'b000000, 9);
        wake("after a release in RETAIN");

        // SLEEP raised again in WAKE, which still gives one ACTIVE cycle
        enter_sleep(OPEN, 0, 6'b000000, 17);
        SLEEP = 1'b0;
        step();
        expect_state(WAKE);
        SLEEP = 1'b1;
        step();
        expect_state(ACTIVE);
        idle();
        step();
        expect_state(BLOCK);
        wake("after SLEEP was raised again in WAKE");

        // released while the clock is stopped in RETAIN
        enter_sleep(RETAIN, DISCHARGE_CYCLES, 6'b000000, 10);
        clock_on = 1'b0;
        #1000 SLEEP = 1'b0;
        #1000 clock_on = 1'b1;
        step();
        expect_state(WAKE);
        step();
        expect_state(ACTIVE);
        read_back("after a release on a stopped clock");

        // new data, then RSTN in every state
        fill(1);
        reset_in(WAKE, 11);
        reset_in(ACTIVE, 12);
        reset_in(BLOCK, 13);
        reset_in(OPEN, 14);
        reset_in(DISCHARGE, 15);
        reset_in(RETAIN, 16);

        // reset released with SLEEP high: the macro still wakes for one cycle before the entry
        #2 RSTN = 1'b0;
        SLEEP = 1'b1;
        step();
        expect_state(WAKE);
        RSTN = 1'b1;
        step();
        expect_state(ACTIVE);
        step();
        expect_state(BLOCK);
        wake("after a reset released with SLEEP high");

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #2ms;
        fail("the bench did not finish within 2 ms");
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
