`timescale 1ns / 1ps

// Real-number model of the rsram macro for chip simulation.
// The sleep and wake sequencer is the RTL itself. Around its outputs we model the 16 x 16 memory, the
// output latch, the cell rail VCELL and the supply currents, with each rail phase written in closed
// form from the value and time at which the phase began. Every parameter below is a real with its
// typical (tt 1.2 V 27 C) value and can be set at run time as +name=value, the lines of model.params.
module rsram (
    input  logic        CLK, RSTN, SLEEP, CE, WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT,
    output logic        READY,
    input  logic [1:0]  TRIM,
    input  real         VDD, VDDR, VREF, IBIAS,
    output real         VCELL, I_VDD, I_VDDR
);

    // Defaults are the model bench's figures at tt 1.2 V 27 C (model.params), unless said.

    // array leakage, VCELL and n-well currents together, array run of the model bench
    real i_array_vddr_a = 9.50e-9;       // at 1.2 V
    real i_array_ret_a = 1.20e-9;        // at v_array_ret_v
    real v_array_ret_v = 0.4375;
    real v_array_ref_v = 1.2;

    // regulator and rail in RETAIN, regulator and rail runs of the model bench
    real i_reg_vddr_a = 87.8e-9;         // VDDR current of regulator and rail, tail and sink included
    real i_bias_a = 10.78e-9;            // IBIAS pin current that i_reg_vddr_a was taken at
    real i_header_a = 0.242e-9;          // header off-leakage into VCELL at the level
    real v_level_offset_v = 0.00342;     // regulated level less VREF + trim_step_v x (TRIM - 1.5)
    real trim_step_v = 0.02199;          // level step between the regulators at codes 1 and 2

    // rail transients, reference sleep of the model bench
    real v_landing_v = 0.5767;           // VCELL when DIS falls
    real tau_discharge_s = 10.6e-9;      // from DIS rising, towards the landing
    real settle_slope_v_per_s = 2034.0;  // landing to 20 mV above the settled rail
    real tau_restore_s = 1.40e-9;        // gives the time from the level to 30 mV below VDDR
    real tau_regulate_s = 0.2e-6;        // pull-up from below the level, which no bench reaches
    real e_sleep_wake_j = 9.02e-12;      // one settled sleep and wake over the steady powers

    // cells and periphery
    real v_drv_v = 0.25;                 // bounds the drv bench's worst column, levels up to 453.8 mV with guards of at least 207.5 mV
    real v_restored_v = 0.030;           // READY rises only once VCELL is this close to VDDR
    real t_access_s = 2.71e-9;           // read_access at ss 1.08 V 0 C, the slowest
    real t_ready_s = 0.3e-9;             // sequencer clock to output in the macro benches
    real i_vdd_leak_a = 27e-9;           // sleep_current's VDD current asleep at tt 27 C (make sleep_typical)
    real e_access_j = 2.48e-12;          // active_power, 247.9 uW at 100 MHz
    real t_access_pulse_s = 10e-9;       // an access's charge is drawn over one clock period

    // sampling of the closed forms
    real step_fast_s = 0.1e-9;
    real step_settle_s = 50e-9;
    real step_idle_s = 1e-6;

    initial begin
        void'($value$plusargs("i_array_vddr_a=%g", i_array_vddr_a));
        void'($value$plusargs("i_array_ret_a=%g", i_array_ret_a));
        void'($value$plusargs("v_array_ret_v=%g", v_array_ret_v));
        void'($value$plusargs("v_array_ref_v=%g", v_array_ref_v));
        void'($value$plusargs("i_reg_vddr_a=%g", i_reg_vddr_a));
        void'($value$plusargs("i_bias_a=%g", i_bias_a));
        void'($value$plusargs("i_header_a=%g", i_header_a));
        void'($value$plusargs("v_level_offset_v=%g", v_level_offset_v));
        void'($value$plusargs("trim_step_v=%g", trim_step_v));
        void'($value$plusargs("v_landing_v=%g", v_landing_v));
        void'($value$plusargs("tau_discharge_s=%g", tau_discharge_s));
        void'($value$plusargs("settle_slope_v_per_s=%g", settle_slope_v_per_s));
        void'($value$plusargs("tau_restore_s=%g", tau_restore_s));
        void'($value$plusargs("tau_regulate_s=%g", tau_regulate_s));
        void'($value$plusargs("e_sleep_wake_j=%g", e_sleep_wake_j));
        void'($value$plusargs("v_drv_v=%g", v_drv_v));
        void'($value$plusargs("v_restored_v=%g", v_restored_v));
        void'($value$plusargs("t_access_s=%g", t_access_s));
        void'($value$plusargs("t_ready_s=%g", t_ready_s));
        void'($value$plusargs("i_vdd_leak_a=%g", i_vdd_leak_a));
        void'($value$plusargs("e_access_j=%g", e_access_j));
        void'($value$plusargs("t_access_pulse_s=%g", t_access_pulse_s));
        void'($value$plusargs("step_fast_s=%g", step_fast_s));
        void'($value$plusargs("step_settle_s=%g", step_settle_s));
        void'($value$plusargs("step_idle_s=%g", step_idle_s));
    end

    // sequencer
    logic ready_seq, acc_en, slp_bl, reg_en, hdr_off, dis;

    rsram_seq seq (
        .CLK    (CLK),
        .RSTN   (RSTN),
        .SLEEP  (SLEEP),
        .READY  (ready_seq),
        .ACC_EN (acc_en),
        .SLP_BL (slp_bl),
        .REG_EN (reg_en),
        .HDR_OFF(hdr_off),
        .DIS    (dis)
    );

    always @(ready_seq) READY <= #(t_ready_s * 1e9) ready_seq;

    // memory and output latch
    // ACC_EN is sampled before the sequencer's own update at the same edge, so the access taken with
    // SLEEP=1 completes and one held while READY was low is dropped, as in the macro.
    // The output latch powers up holding zeros here, so that a reset test sees no unknown on DOUT.
    logic [15:0] memory [16];
    logic [15:0] word;

    initial DOUT = '0;

    always @(posedge CLK) begin
        if (acc_en && CE) begin
            if (WE) begin
                memory[ADDR] <= DIN;
            end else begin
                word = VCELL > VDDR - v_restored_v ? memory[ADDR] : 'x;
                DOUT <= #(t_access_s * 1e9) word;
            end
        end
    end

    // cell rail
    typedef enum int {RESTORE, DISCHARGE, SETTLE} phase_t;

    phase_t phase = RESTORE;
    real phase_start = 0.0;
    real phase_v0 = 0.0;
    real vcell_now = 0.0;

    function automatic real level();
        return VREF + trim_step_v * (real'(TRIM) - 1.5) + v_level_offset_v;
    endfunction

    // array current, exponential in VCELL between its two bench points
    function automatic real array_current(real v);
        return i_array_ret_a * (i_array_vddr_a / i_array_ret_a) ** ((v - v_array_ret_v) / (v_array_ref_v - v_array_ret_v));
    endfunction

    function automatic real rail_at(real t);
        real target;
        case (phase)
            RESTORE:   return VDDR - (VDDR - phase_v0) * $exp(-t / tau_restore_s);
            DISCHARGE: begin
                if (phase_v0 <= v_landing_v) return phase_v0;
                return v_landing_v + (phase_v0 - v_landing_v) * $exp(-t / tau_discharge_s);
            end
            default: begin
                target = level();
                if (phase_v0 >= target) return phase_v0 - settle_slope_v_per_s * t > target
                                               ? phase_v0 - settle_slope_v_per_s * t : target;
                return target - (target - phase_v0) * $exp(-t / tau_regulate_s);
            end
        endcase
    endfunction

    function automatic phase_t phase_of(logic header_off, logic discharge);
        if (discharge) return DISCHARGE;
        if (header_off) return SETTLE;
        return RESTORE;
    endfunction

    // rail update, at every control change and on a step that follows the phase
    event restart;
    real step = 0.0;

    function automatic real step_after(real v);
        case (phase)
            RESTORE:   return VDDR - v > 1e-9 ? step_fast_s : step_idle_s;
            DISCHARGE: return v - v_landing_v > 1e-6 ? step_fast_s : step_idle_s;
            default:   return v - level() > 1e-6 || level() - v > 1e-4 ? step_settle_s : step_idle_s;
        endcase
    endfunction

    // VDDR current
    // The restore is charged with the energy of a whole settled sleep and wake, spread over the
    // rail's drop, so a short sleep that never reached the level costs its share of it. That energy
    // already counts the rail's own charge spent above the level, so with the header off the array
    // is charged at the level at most. I_VDDR is held over each step at its average, which keeps
    // the charge exact on any step.
    function automatic real vddr_current(real v, real v_next);
        real current, drop;
        if (reg_en) current = IBIAS > 0.0 ? i_reg_vddr_a * IBIAS / i_bias_a : 0.0;
        else current = 0.0;
        if (phase == RESTORE) begin
            current += array_current(v);
            drop = VDDR - level();
            if (drop > 0.1) current += e_sleep_wake_j / (VDDR * drop) * (v_next - v) / step;
        end else begin
            current += array_current(v < level() ? v : level());
        end
        return current;
    endfunction

    task automatic update();
        real t;
        t = $realtime * 1e-9 - phase_start;
        vcell_now = rail_at(t);
        step = step_after(vcell_now);
        VCELL = vcell_now;
        I_VDDR = vddr_current(vcell_now, rail_at(t + step));
        if (vcell_now < v_drv_v) begin
            for (int row = 0; row < 16; row++) memory[row] = 'x;
        end
    endtask

    task automatic begin_phase();
        phase_v0 = rail_at($realtime * 1e-9 - phase_start);
        phase = phase_of(hdr_off, dis);
        phase_start = $realtime * 1e-9;
        update();
        -> restart;
    endtask

    initial begin
        VCELL = 0.0;
        I_VDDR = 0.0;
    end

    always @(hdr_off, dis, reg_en, VDDR, VREF, TRIM, IBIAS) begin_phase();

    always begin
        fork
            #(step * 1e9);
            @(restart);
        join_any
        disable fork;
        update();
    end

    // VDD current
    // Idle clock cycles draw leakage only, since no bench measures their energy yet. Each access
    // adds its pulse in its own thread, so back-to-back accesses overlap rather than miss an edge.
    real vdd_access = 0.0;
    int accesses_open = 0;

    task automatic access_pulse(real current);
        accesses_open++;
        vdd_access += current;
        #(t_access_pulse_s * 1e9);
        accesses_open--;
        vdd_access = accesses_open ? vdd_access - current : 0.0;
    endtask

    always @(posedge CLK) begin
        if (acc_en && CE && VDD > 0.0) begin
            fork
                access_pulse(e_access_j / (VDD * t_access_pulse_s));
            join_none
        end
    end

    assign I_VDD = i_vdd_leak_a + vdd_access;

    // the rail cannot hold its level if the header leaks more than the sink and array draw
    always @(posedge reg_en) begin
        if (i_header_a > 2.0 * IBIAS + array_current(level()))
            $display("rsram model: header leakage %g A exceeds the sink and array current, so VCELL would float above its level", i_header_a);
    end

endmodule
