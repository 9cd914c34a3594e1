// ---------------------------------------------------------------------------
// celer_cal.sv  Step sequencer and code search
// ---------------------------------------------------------------------------

module celer_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       dec_a,
    input  logic       dec_b,
    output logic       rst,
    output logic       sig,
    output logic       p_hi,
    output logic       p_lo,
    output logic       n_hi,
    output logic       n_lo,
    output logic       late,
    output logic       en_a,
    output logic       en_b,
    output logic [3:0] code,
    output logic       done
);

    // Six warm-up cycles bring the output common mode within 0.5 mV of its
    // final value by the MSB trial. The start-up tail of the CMFB sense
    // network needs them at the slow corner.
    localparam logic [3:0] LAST_PHASE  = 4'd15;
    localparam logic [3:0] FIRST_TRIAL = 4'd6;
    localparam logic [3:0] LAST_TRIAL  = FIRST_TRIAL + 4'd7;
    localparam logic [3:0] DONE_CYCLE  = LAST_TRIAL + 4'd1;

    // Select order {sig, p_hi, p_lo, n_hi, n_lo}
    localparam logic [4:0] SEL_IDLE   = 5'b00101;
    localparam logic [4:0] SEL_SIGNAL = 5'b10000;
    localparam logic [4:0] SEL_S0     = 5'b00101;
    localparam logic [4:0] SEL_S1     = 5'b01001;
    localparam logic [4:0] SEL_S2     = 5'b00110;

    function automatic logic [4:0] selects(input logic active, input logic normal,
                                           input logic [1:0] state);
        if (!active)
            return SEL_IDLE;
        if (normal)
            return SEL_SIGNAL;
        case (state)
            2'b00:   return SEL_S0;
            2'b01:   return SEL_S1;
            default: return SEL_S2;
        endcase
    endfunction

    // a trial is two cycles, the second one late
    function automatic logic in_trials(input logic [3:0] cycle_of);
        return cycle_of >= FIRST_TRIAL && cycle_of <= LAST_TRIAL;
    endfunction

    function automatic logic late_cycle(input logic [3:0] cycle_of);
        logic [3:0] offset;
        offset = cycle_of - FIRST_TRIAL;
        return offset[0];
    endfunction

    function automatic logic [3:0] trial_bit(input logic [3:0] cycle_of);
        logic [3:0] offset;
        offset = cycle_of - FIRST_TRIAL;
        return 4'b1000 >> offset[3:1];
    endfunction

    // ------------------------------------------------------------ reset
    logic [1:0] sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    assign reset_n = sync[1];

    // ------------------------------------------------------------ sequence
    logic       started, running, calibrate;
    logic [3:0] phase, cycle;
    logic       next_calibrate, next_done, next_normal;
    logic       next_trial, next_strobe, next_late, next_rst;
    logic [3:0] next_phase, next_cycle;
    logic       cycle_end, step, next_in_trials;

    // The falling-edge registers take the next state's selects and strobe
    // enable half a period after the rising edge. The compares on phase
    // and cycle that they need are therefore registered one state ahead,
    // so that those paths start at a flip-flop (Design failures,
    // section 37).
    logic       at_cycle_end, at_last_trial, at_done_cycle, trials_now, trials_after;
    logic [1:0] next_quarter;

    assign cycle_end = at_cycle_end;
    assign step      = cycle_end && calibrate && !at_done_cycle;

    always_comb begin
        next_calibrate = started ? calibrate : cal_en;
        next_phase     = running ? phase + 4'd1 : 4'd0;
        next_cycle     = step ? cycle + 4'd1 : cycle;
        next_done   = done || (cycle_end && calibrate && at_last_trial);
        next_normal = !next_calibrate || next_done;
        next_in_trials = step ? trials_after : trials_now;
        next_trial  = started && next_calibrate && next_in_trials;
        next_strobe = next_trial && next_quarter == 2'b10;
        next_late   = next_trial && late_cycle(next_cycle);
        next_rst    = !started || next_quarter == 2'b00;
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            started   <= 1'b0;
            running   <= 1'b0;
            calibrate <= 1'b0;
            phase     <= 4'd0;
            cycle     <= 4'd0;
            done      <= 1'b0;
        end else begin
            started   <= 1'b1;
            running   <= started;
            calibrate <= next_calibrate;
            phase     <= next_phase;
            cycle     <= next_cycle;
            done      <= next_done;
        end

    // the compares of the state that the next rising edge loads
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            at_cycle_end  <= 1'b0;
            at_last_trial <= 1'b0;
            at_done_cycle <= 1'b0;
            trials_now    <= 1'b0;
            trials_after  <= 1'b0;
            next_quarter  <= 2'b00;
        end else begin
            at_cycle_end  <= started && next_phase == LAST_PHASE;
            at_last_trial <= next_cycle == LAST_TRIAL;
            at_done_cycle <= next_cycle == DONE_CYCLE;
            trials_now    <= in_trials(next_cycle);
            trials_after  <= in_trials(next_cycle + 4'd1);
            // equals next_phase[3:2] once the next state is loaded
            next_quarter  <= started ? 2'((next_phase + 4'd1) >> 2) : 2'b00;
        end

    // ------------------------------------------------------------ switch timing
    // Each select is the AND of a rising-edge and a falling-edge copy, so it
    // makes on a rising edge and breaks on the falling edge half a period
    // before the next state starts.
    logic [4:0] select_rise, select_fall;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            select_rise <= SEL_IDLE;
            en_b        <= 1'b0;
            late        <= 1'b0;
        end else begin
            select_rise <= selects(started, next_normal, next_quarter);
            en_b        <= next_strobe;
            late        <= next_late;
        end

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            select_fall <= SEL_IDLE;
            rst         <= 1'b1;
            en_a        <= 1'b0;
        end else begin
            select_fall <= selects(started, next_normal, next_quarter);
            rst         <= next_rst;
            en_a        <= next_strobe;
        end

    assign {sig, p_hi, p_lo, n_hi, n_lo} = select_rise & select_fall;

    // ------------------------------------------------------------ decisions
    // A decision is read one whole period after its strobe, on the same
    // edge that strobes the next one, since the SR latch holds it through
    // the reset phase. Read half a period later, the slow corner took the
    // last trial's stale "above" (Design failures, section 37): the strobe
    // gate charging the neutralisers, the StrongARM and the latch take
    // 3.1 ns there. strobed_a and strobed_b keep the enable of the strobe
    // that a read belongs to, since en_a and en_b have moved on by then,
    // and each read goes into a register of its own before hit.
    logic strobed_a, strobed_b, sample_a, sample_b, hit;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            strobed_a <= 1'b0;
            sample_b  <= 1'b0;
        end else begin
            strobed_a <= en_a;
            sample_b  <= strobed_b && dec_b;
        end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            strobed_b <= 1'b0;
            sample_a  <= 1'b0;
        end else begin
            strobed_b <= en_b;
            sample_a  <= strobed_a && dec_a;
        end

    // ------------------------------------------------------------ code search
    logic [3:0] kept, found;
    logic       trial_end;

    assign trial_end = cycle_end && calibrate && !done && trials_now && late_cycle(cycle);
    assign found     = hit ? kept : kept | trial_bit(cycle);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            hit  <= 1'b0;
            kept <= 4'd0;
            code <= 4'd0;
        end else if (cycle_end && calibrate && !done) begin
            if (trial_end || cycle < FIRST_TRIAL)
                hit <= 1'b0;
            if (trial_end)
                kept <= found;
            if (at_last_trial)
                code <= found == 4'd0 ? 4'd0 : found - 4'd1;
            else if (next_in_trials && !late_cycle(next_cycle))
                code <= (trial_end ? found : kept) | trial_bit(next_cycle);
        end else begin
            hit <= hit || sample_a || sample_b;
        end

endmodule
