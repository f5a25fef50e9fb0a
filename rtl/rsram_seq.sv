// Sleep and wake sequencer of the rsram macro.
// A request on SLEEP blocks accesses and clamps the bitlines, turns the cell-rail header off, pulses
// the discharge stack for a fixed count and then leaves the rail to the regulator. Releasing SLEEP at
// any of these steps turns the header back on at once and raises READY one cycle later.
// Every output is the Q of its own flip-flop, loaded from the next state, because a glitch on DIS
// or HDR_OFF would briefly connect VDDR to VSS through the header and the discharge stack.
module rsram_seq (
    input  logic CLK,
    input  logic RSTN,
    input  logic SLEEP,
    output logic READY,
    output logic ACC_EN,
    output logic SLP_BL,
    output logic REG_EN,
    output logic HDR_OFF,
    output logic DIS
);

    localparam int DISCHARGE_CYCLES = 4;

    typedef enum logic [2:0] {
        WAKE,
        ACTIVE,
        BLOCK,
        OPEN,
        DISCHARGE,
        RETAIN
    } state_t;

    state_t state, state_next;
    logic [1:0] count, count_next;

    // next state
    always_comb begin
        state_next = state;
        count_next = '0;
        case (state)
            WAKE:      state_next = ACTIVE;
            ACTIVE:    if (SLEEP) state_next = BLOCK;
            BLOCK:     if (SLEEP) state_next = OPEN; else state_next = WAKE;
            OPEN:      if (SLEEP) state_next = DISCHARGE; else state_next = WAKE;
            DISCHARGE: begin
                if (!SLEEP) begin
                    state_next = WAKE;
                end else if (count == 2'(DISCHARGE_CYCLES - 1)) begin
                    state_next = RETAIN;
                end else begin
                    count_next = count + 2'd1;
                end
            end
            RETAIN:    if (!SLEEP) state_next = WAKE;
            default:   state_next = WAKE;
        endcase
    end

    // state and registered outputs
    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            state   <= WAKE;
            count   <= '0;
            READY   <= 1'b0;
            ACC_EN  <= 1'b0;
            SLP_BL  <= 1'b0;
            REG_EN  <= 1'b0;
            HDR_OFF <= 1'b0;
            DIS     <= 1'b0;
        end else begin
            state   <= state_next;
            count   <= count_next;
            READY   <= state_next == ACTIVE;
            ACC_EN  <= state_next == ACTIVE;
            SLP_BL  <= state_next != WAKE && state_next != ACTIVE;
            REG_EN  <= state_next != WAKE && state_next != ACTIVE;
            HDR_OFF <= state_next == OPEN || state_next == DISCHARGE || state_next == RETAIN;
            DIS     <= state_next == DISCHARGE;
        end
    end

endmodule
