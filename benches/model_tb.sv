`timescale 1ns / 1ps

// One sleep and wake of the real-number model, printing its figures for benches/model.py
module model_tb;

    logic        CLK = 1'b0, RSTN = 1'b0, SLEEP = 1'b0, CE = 1'b0, WE = 1'b0;
    logic [3:0]  ADDR = '0;
    logic [15:0] DIN = '0;
    logic [15:0] DOUT;
    logic        READY;
    logic [1:0]  TRIM;
    real         VDD, VDDR, VREF, IBIAS;
    real         VCELL, I_VDD, I_VDDR;

    rsram dut (.*);

    real vdd = 1.2;
    real ibias = 10e-9;
    real sleep_s = 200e-6;
    real after_wake_s = 1e-6;
    int  trim_code = 1;

    initial begin
        void'($value$plusargs("vdd=%g", vdd));
        void'($value$plusargs("i_bias_a=%g", ibias));
        void'($value$plusargs("sleep_s=%g", sleep_s));
        void'($value$plusargs("trim_code=%d", trim_code));
        VDD = vdd;
        VDDR = vdd;
        VREF = 0.45;
        IBIAS = ibias;
        TRIM = 2'(trim_code);
    end

    // clock, stopped low while clock_on is low
    logic clock_on = 1'b1;
    always #5 CLK = clock_on ? ~CLK : 1'b0;

    // energy drawn from VDDR and the bias supply, whose currents the model holds over each step
    real energy = 0.0;
    real power_last = 0.0;
    real time_last = 0.0;

    always @(I_VDDR, IBIAS, VDDR) begin
        energy += ($realtime * 1e-9 - time_last) * power_last;
        power_last = VDDR * (I_VDDR + IBIAS);
        time_last = $realtime * 1e-9;
    end

    function automatic real energy_now();
        return energy + ($realtime * 1e-9 - time_last) * power_last;
    endfunction

    function automatic logic [15:0] checkerboard(int row);
        return row % 2 ? 16'h5555 : 16'haaaa;
    endfunction

    real awake, standby, vcell_end, drift, t_block, t_wake, e_block, e_end, cycle_energy;
    int  errors = 0;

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

    initial begin
        #1;
        #14 RSTN = 1'b1;
        wait (READY);

        // write the checkerboard and take the awake current
        for (int row = 0; row < 16; row++) access(1'b1, row, checkerboard(row));
        repeat (10) @(negedge CLK);
        awake = I_VDDR;

        // sleep, with the clock stopped once the sequencer reaches RETAIN
        SLEEP = 1'b1;
        @(posedge CLK);
        t_block = $realtime * 1e-9;
        e_block = energy_now();
        repeat (8) @(negedge CLK);
        clock_on = 1'b0;
        #((sleep_s - 10e-6) * 1e9);
        vcell_end = VCELL;
        #(10e-6 * 1e9);
        drift = VCELL - vcell_end;
        standby = I_VDDR + IBIAS;
        vcell_end = VCELL;

        // wake on the next edge and read every row back
        clock_on = 1'b1;
        @(negedge CLK);
        SLEEP = 1'b0;
        @(posedge CLK);
        t_wake = $realtime * 1e-9;
        wait (READY);
        for (int row = 0; row < 16; row++) begin
            access(1'b0, row, '0);
            @(posedge CLK);
            #3;
            if (DOUT !== checkerboard(row)) errors++;
        end
        #((t_wake + after_wake_s) * 1e9 - $realtime);
        e_end = energy_now();

        cycle_energy = e_end - e_block - power_at(standby) * (t_wake - t_block)
                       - power_at(awake + IBIAS) * ($realtime * 1e-9 - t_wake);
        $display("awake_a = %.6e", awake);
        $display("standby_a = %.6e", standby);
        $display("vcell_v = %.6e", vcell_end);
        $display("drift_v = %.6e", drift);
        $display("energy_j = %.6e", cycle_energy);
        $display("read_errors = %0d", errors);
        $finish;
    end

    function automatic real power_at(real current);
        return VDDR * current;
    endfunction

endmodule
