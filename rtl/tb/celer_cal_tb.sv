// ---------------------------------------------------------------------------
// celer_cal_tb.sv  Self-checking bench of celer_cal on a plant model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module celer_cal_tb;

    // clock, plant and limits, in ns and %
    localparam real    HALF_PERIOD    = 3.125;
    localparam longint PERIOD_PS      = 6250;
    localparam longint HALF_PS        = 3125;
    localparam real    SETTLE         = 0.5;
    // A decision reaches the logic 2.1 ns after its clock edge at tt and
    // 3.1 ns at slow (Design failures, section 37). Every synthetic case
    // runs with a quick comparator and again with one that takes the
    // constraint's 4.5 ns, longer than half a period.
    localparam real    QUICK_DECISION = 1.0;
    localparam real    LATE_DECISION  = 4.5;
    localparam real    CAL_LIMIT      = 1500.0;
    localparam real    THRESHOLD_PCT  = 3.0;

    // Cycle 0 starts on the fourth rising edge after release: two
    // synchronizer stages, then started, then running.
    localparam int     START_RISES    = 4;
    localparam int     CYCLE_CLOCKS   = 16;
    localparam int     FIRST_TRIAL    = 6;
    localparam int     TRIALS         = 4;
    localparam int     DONE_CYCLE     = FIRST_TRIAL + 2 * TRIALS;
    localparam int     STROBES        = 16;

    // case runs
    localparam int     RESET_CLOCKS   = 3;
    localparam int     FLIP_CLOCKS    = 8;
    localparam int     HOLD_CYCLES    = 4;
    localparam int     SIGNAL_CYCLES  = 8;
    localparam int     MAX_CYCLES     = 32;
    localparam int     SHOWN          = 3;
    localparam string  CLOSING        = "|";

    // Select order {sig, p_hi, p_lo, n_hi, n_lo}
    localparam logic [4:0] IDLE   = 5'b00101;
    localparam logic [4:0] S0     = 5'b00101;
    localparam logic [4:0] S1     = 5'b01001;
    localparam logic [4:0] S2     = 5'b00110;
    localparam logic [4:0] SIGNAL = 5'b10000;

    typedef struct {
        string       name;
        real         overshoot [16];
        logic [15:0] mask;
        bit          calibrate;
        bit          flip;
        int          abort_cycle;
        real         decision_delay;
    } plant_case_t;

    typedef struct {
        int cycle;
        int phase;
        bit low;
    } slot_t;

    // ------------------------------------------------------------ design
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cal_en = 1'b0;
    logic       dec_a, dec_b;
    logic       rst, sig, p_hi, p_lo, n_hi, n_lo, late, en_a, en_b, done;
    logic [3:0] code;

    celer_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cal_en (cal_en),
        .dec_a  (dec_a),
        .dec_b  (dec_b),
        .rst    (rst),
        .sig    (sig),
        .p_hi   (p_hi),
        .p_lo   (p_lo),
        .n_hi   (n_hi),
        .n_lo   (n_lo),
        .late   (late),
        .en_a   (en_a),
        .en_b   (en_b),
        .code   (code),
        .done   (done)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // ------------------------------------------------------------ bench state
    plant_case_t cases [$];
    plant_case_t active;
    logic [3:0]  trial_code [TRIALS];
    logic [3:0]  final_code;

    bit          checking      = 1'b0;
    bit          stray         = 1'b0;
    longint      release_rises = 0;
    realtime     release_time  = 0.0;
    realtime     done_time     = 0.0;
    bit          done_seen     = 1'b0;
    int          strobes_a [MAX_CYCLES];
    int          strobes_b [MAX_CYCLES];

    string       label         = "setup";
    int          failures      = 0;
    int          checks        = 0;
    int          case_failures = 0;
    int          tally [string];
    int          printed [string];
    string       misses [$];

    // ------------------------------------------------------------ failures
    function automatic string at_now();
        return $sformatf("%0.3f ns", $realtime);
    endfunction

    // Sampled checks print their first few failures in each case and then
    // a count, so that one slip does not flood the log.
    function automatic void fail(string check, string message, bit every = 1'b0);
        failures++;
        case_failures++;
        if (!tally.exists(check)) begin
            tally[check] = 0;
            printed[check] = 0;
        end
        tally[check]++;
        if (every || printed[check] < SHOWN) begin
            printed[check]++;
            $display("FAIL %s: %s: %s", label, check, message);
        end
    endfunction

    function automatic void close_tally();
        foreach (tally[check])
            if (tally[check] > printed[check])
                $display("FAIL %s: %s: %0d more failures of this check", label, check, tally[check] - printed[check]);
        if (case_failures > 0)
            misses.push_back(label);
        tally.delete();
        printed.delete();
        case_failures = 0;
    endfunction

    function automatic void expect_value(string check, string where, logic [15:0] seen, logic [15:0] wanted);
        checks++;
        if (seen !== wanted)
            fail(check, $sformatf("%s: %b, expected %b", where, seen, wanted));
    endfunction

    // ------------------------------------------------------------ clock frame
    function automatic longint picoseconds(realtime when);
        return longint'(when * 1000.0);
    endfunction

    function automatic bit at_rising_edge(realtime when);
        longint ps = picoseconds(when);
        return ps >= HALF_PS && (ps - HALF_PS) % PERIOD_PS == 0;
    endfunction

    function automatic bit at_falling_edge(realtime when);
        longint ps = picoseconds(when);
        return ps > 0 && ps % PERIOD_PS == 0;
    endfunction

    function automatic longint rises_by(realtime when);
        longint ps = picoseconds(when);
        return ps < HALF_PS ? 0 : (ps - HALF_PS) / PERIOD_PS + 1;
    endfunction

    function automatic slot_t slot_at(realtime when);
        slot_t  slot;
        longint ps = picoseconds(when);
        int     count = int'(rises_by(when) - release_rises) - START_RISES;
        slot.low   = ps < HALF_PS || (ps - HALF_PS) % PERIOD_PS >= HALF_PS;
        slot.cycle = count >= 0 ? count / CYCLE_CLOCKS : -((CYCLE_CLOCKS - 1 - count) / CYCLE_CLOCKS);
        slot.phase = count - CYCLE_CLOCKS * slot.cycle;
        return slot;
    endfunction

    function automatic slot_t following(slot_t slot);
        slot_t next = slot;
        next.phase = slot.phase + 1;
        if (next.phase == CYCLE_CLOCKS) begin
            next.phase = 0;
            next.cycle = slot.cycle + 1;
        end
        return next;
    endfunction

    function automatic string where_of(slot_t slot);
        string half = "high";
        if (slot.low)
            half = "low";
        return $sformatf("cycle %0d phase %0d %s half at %s", slot.cycle, slot.phase, half, at_now());
    endfunction

    // ------------------------------------------------------------ expected sequence
    function automatic bit trial_cycle(int cycle);
        return active.calibrate && cycle >= FIRST_TRIAL && cycle < DONE_CYCLE;
    endfunction

    function automatic bit late_cycle(int cycle);
        return trial_cycle(cycle) && (cycle - FIRST_TRIAL) % 2 == 1;
    endfunction

    function automatic logic [4:0] state_selects(slot_t slot);
        if (slot.cycle < 0)
            return IDLE;
        if (!active.calibrate || slot.cycle >= DONE_CYCLE)
            return SIGNAL;
        if (slot.phase < 4)
            return S0;
        if (slot.phase < 8)
            return S1;
        return S2;
    endfunction

    function automatic bit reset_phase(slot_t slot);
        return slot.cycle < 0 || slot.phase < 4;
    endfunction

    function automatic logic [3:0] expected_code(int cycle);
        if (!active.calibrate || cycle < FIRST_TRIAL)
            return 4'd0;
        if (cycle >= DONE_CYCLE)
            return final_code;
        return trial_code[(cycle - FIRST_TRIAL) / 2];
    endfunction

    // ------------------------------------------------------------ plant
    function automatic int strobe_index(slot_t slot, bit comparator_b);
        if (!trial_cycle(slot.cycle) || slot.phase < 8 || slot.phase > 11 || slot.low != comparator_b)
            return -1;
        return (late_cycle(slot.cycle) ? 8 : 0) + 2 * (slot.phase - 8) + int'(comparator_b);
    endfunction

    function automatic bit decides(logic [3:0] applied, int strobe);
        if (!(active.overshoot[applied] > THRESHOLD_PCT))
            return 1'b0;
        return active.mask == 16'hffff || (strobe >= 0 && active.mask[strobe]);
    endfunction

    // The comparators start high and keep their last decision through a
    // reset, as their latches do, so runs begin on stale decisions. While
    // the code is held, stray decisions are driven high.
    logic comparator_a = 1'b1;
    logic comparator_b = 1'b1;
    logic clk_a, clk_b;

    assign clk_a = clk & en_a;
    assign clk_b = ~clk & en_b;
    assign dec_a = stray ? 1'b1 : comparator_a;
    assign dec_b = stray ? 1'b1 : comparator_b;

    always @(posedge clk_a) begin
        bit decision;
        decision = decides(code, strobe_index(slot_at($realtime), 1'b0));
        count_strobe(1'b0);
        #(active.decision_delay) comparator_a = decision;
    end

    always @(posedge clk_b) begin
        bit decision;
        decision = decides(code, strobe_index(slot_at($realtime), 1'b1));
        count_strobe(1'b1);
        #(active.decision_delay) comparator_b = decision;
    end

    // ------------------------------------------------------------ reference search
    function automatic void reference();
        logic [3:0] kept = 4'd0;
        for (int trial = 0; trial < TRIALS; trial++) begin
            logic [3:0] tried = kept | (4'b1000 >> trial);
            bit flagged = 1'b0;
            for (int strobe = 0; strobe < STROBES; strobe++)
                flagged |= decides(tried, strobe);
            trial_code[trial] = tried;
            if (!flagged)
                kept = tried;
        end
        final_code = kept == 4'd0 ? 4'd0 : kept - 4'd1;
    endfunction

    // ------------------------------------------------------------ strobes
    function automatic void count_strobe(bit comparator_b);
        slot_t slot;
        string name = comparator_b ? "B" : "A";
        if (!checking)
            return;
        slot = slot_at($realtime);
        checks++;
        if (rst_n !== 1'b1)
            fail("strobes", $sformatf("%s strobe in reset at %s", name, at_now()));
        else if (strobe_index(slot, comparator_b) < 0)
            fail("strobes", $sformatf("%s strobe outside the trial windows, %s", name, where_of(slot)));
        else if (comparator_b)
            strobes_b[slot.cycle]++;
        else
            strobes_a[slot.cycle]++;
    endfunction

    // ------------------------------------------------------------ edge checks
    logic [4:0] selects, selects_before = IDLE;

    assign selects = {sig, p_hi, p_lo, n_hi, n_lo};

    always @(selects) begin
        logic [4:0] made, broken;
        made   = selects & ~selects_before;
        broken = ~selects & selects_before;
        if (checking) begin
            checks++;
            if ((p_hi && p_lo) || (n_hi && n_lo) || (sig && (p_hi || p_lo || n_hi || n_lo)))
                fail("select conflict", $sformatf("selects %b made together at %s", selects, at_now()));
            if (rst_n === 1'b1 && made != 5'b0 && !at_rising_edge($realtime))
                fail("select edges", $sformatf("selects %b made away from a rising edge at %s", made, at_now()));
            if (rst_n === 1'b1 && broken != 5'b0 && !at_falling_edge($realtime))
                fail("select edges", $sformatf("selects %b broken away from a falling edge at %s", broken, at_now()));
        end
        selects_before = selects;
    end

    // The comparator clocks are AND gates, so en_a may change only while
    // clk is low and en_b only while it is high.
    always @(en_a)
        if (checking && rst_n === 1'b1 && !at_falling_edge($realtime))
            fail("strobe gating", $sformatf("en_a changed away from a falling edge at %s", at_now()));

    always @(en_b)
        if (checking && rst_n === 1'b1 && !at_rising_edge($realtime))
            fail("strobe gating", $sformatf("en_b changed away from a rising edge at %s", at_now()));

    always @(posedge done)
        if (checking && rst_n === 1'b1 && !done_seen) begin
            done_seen = 1'b1;
            done_time = $realtime;
        end

    // ------------------------------------------------------------ sampled checks
    function automatic void check_reset_state(string where);
        expect_value("unknown output", where, 16'($isunknown({rst, selects, late, en_a, en_b, code, done})), 16'd0);
        expect_value("reset state", where, 16'({rst, selects, late, en_a, en_b, done, code}),
                     16'({1'b1, IDLE, 1'b0, 1'b0, 1'b0, 1'b0, 4'd0}));
    endfunction

    function automatic void check_sample(realtime edge_time);
        slot_t slot = slot_at(edge_time);
        slot_t next = following(slot);
        string where = where_of(slot);
        logic [4:0] wanted_selects;
        bit wanted_rst;
        if (rst_n !== 1'b1) begin
            check_reset_state($sformatf("in reset at %s", at_now()));
            return;
        end
        wanted_selects = slot.low ? state_selects(slot) & state_selects(next) : state_selects(slot);

        // rst is a falling-edge register, so it rises and falls half a
        // period ahead of the S0 selects.
        wanted_rst     = slot.low ? reset_phase(next) : reset_phase(slot);

        expect_value("unknown output", where, 16'($isunknown({rst, selects, late, en_a, en_b, code, done})), 16'd0);
        expect_value("select sequence", where, 16'(selects), 16'(wanted_selects));
        expect_value("reset switch", where, 16'(rst), 16'(wanted_rst));
        expect_value("late cycle", where, 16'(late), 16'(late_cycle(slot.cycle)));
        expect_value("code", where, 16'(code), 16'(expected_code(slot.cycle)));
        expect_value("done", where, 16'(done), 16'(active.calibrate && slot.cycle >= DONE_CYCLE));
        if (slot.cycle < 0)
            expect_value("strobe enables", where, 16'({en_a, en_b}), 16'd0);
    endfunction

    initial forever begin
        realtime edge_time;
        @(clk);
        edge_time = $realtime;
        #(SETTLE);
        if (checking)
            check_sample(edge_time);
    end

    // ------------------------------------------------------------ cases
    function automatic plant_case_t ring_case(int boundary);
        plant_case_t entry;
        entry.name = $sformatf("ring_k%02d", boundary);
        foreach (entry.overshoot[applied])
            entry.overshoot[applied] = applied >= boundary ? 5.0 : 1.0;
        entry.mask        = 16'hffff;
        entry.calibrate   = 1'b1;
        entry.flip        = boundary % 2 == 1;
        entry.abort_cycle = -1;
        entry.decision_delay = QUICK_DECISION;
        return entry;
    endfunction

    function automatic plant_case_t table_case(string name, logic [15:0] over);
        plant_case_t entry = ring_case(16);
        entry.name = name;
        foreach (entry.overshoot[applied])
            entry.overshoot[applied] = over[applied] ? 5.0 : 1.0;
        entry.flip = 1'b0;
        return entry;
    endfunction

    function automatic void add_synthetic_cases();
        plant_case_t entry;

        // ring boundary from code k upward, 16 for never
        for (int boundary = 0; boundary <= 16; boundary++)
            cases.push_back(ring_case(boundary));

        // one strobe of the sixteen in each trial flags
        for (int strobe = 0; strobe < STROBES; strobe++) begin
            entry = table_case($sformatf("strobe_%02d_alone", strobe), 16'hffff);
            entry.mask = 16'h0001 << strobe;
            cases.push_back(entry);
        end

        // non-monotonic tables
        cases.push_back(table_case("only_code_8", 16'h0100));
        cases.push_back(table_case("only_code_15", 16'h8000));
        cases.push_back(table_case("codes_4_to_9", 16'h03f0));
        cases.push_back(table_case("even_codes", 16'h5555));

        // reset in mid-search with a decision seen, then with a bit kept
        entry = table_case("abort_after_hit", 16'hffff);
        entry.abort_cycle = FIRST_TRIAL + 1;
        cases.push_back(entry);
        cases.push_back(table_case("clean_after_hit", 16'h0000));
        entry = table_case("abort_after_kept_bit", 16'h0000);
        entry.abort_cycle = FIRST_TRIAL + 3;
        cases.push_back(entry);
        cases.push_back(table_case("clean_after_kept_bit", 16'hffff));

        // cal_en low at release, then raised
        entry = table_case("signal_cycles", 16'hffff);
        entry.calibrate = 1'b0;
        cases.push_back(entry);
        entry.name = "signal_cycles_cal_en_raised";
        entry.flip = 1'b1;
        cases.push_back(entry);

        // the same cases with decisions that arrive after half a period
        for (int index = cases.size() - 1; index >= 0; index--) begin
            entry = cases[index];
            entry.name = {entry.name, "_late"};
            entry.decision_delay = LATE_DECISION;
            cases.insert(index + 1, entry);
        end
    endfunction

    function automatic string trimmed(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t"))
            first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" || text[last] == "\r"))
            last--;
        return first > last ? "" : text.substr(first, last);
    endfunction

    task automatic read_cases(string path);
        int          handle, number, count, fields;
        string       line, name, extra;
        real         value [16];
        plant_case_t entry;

        label = "plant cases file";
        handle = $fopen(path, "r");
        checks++;
        if (handle == 0) begin
            fail("plant cases", $sformatf("cannot open %s", path));
            close_tally();
            return;
        end

        number = 0;
        count = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0)
                break;
            number++;
            line = trimmed(line);
            if (line.len() == 0 || line[0] == "#")
                continue;

            // In this simulator $sscanf returns -1 when a last %s meets the
            // end of the line, so a closing word is added to catch trailing text.
            extra = "";
            fields = $sscanf({line, " ", CLOSING}, "%s %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %s", name,
                             value[0], value[1], value[2], value[3], value[4], value[5], value[6], value[7],
                             value[8], value[9], value[10], value[11], value[12], value[13], value[14],
                             value[15], extra);
            checks++;
            if (fields != 18 || extra != CLOSING) begin
                fail("plant cases", $sformatf("line %0d of %s is not a name and 16 overshoot values", number, path), 1'b1);
                continue;
            end
            entry = ring_case(16);
            entry.name = name;
            entry.overshoot = value;
            entry.flip = 1'b0;
            cases.push_back(entry);
            count++;
        end
        $fclose(handle);

        checks++;
        if (count == 0)
            fail("plant cases", $sformatf("no case in %s", path));
        $display("plant cases: %0d read from %s", count, path);
        close_tally();
    endtask

    // ------------------------------------------------------------ case runs
    function automatic realtime offset_of(int index);
        return 0.7 + 0.6 * (index % 4);
    endfunction

    task automatic run_case(int index);
        int run_clocks;

        // reset from wherever the last case left the logic
        @(posedge clk);
        #(offset_of(index));
        rst_n = 1'b0;
        checking = 1'b1;
        stray = 1'b0;

        active = cases[index];
        label = active.name;
        reference();
        done_seen = 1'b0;
        foreach (strobes_a[cycle]) begin
            strobes_a[cycle] = 0;
            strobes_b[cycle] = 0;
        end
        cal_en = active.calibrate;
        #(SETTLE);
        check_reset_state($sformatf("at reset assertion, %s", at_now()));
        repeat (RESET_CLOCKS) @(posedge clk);

        // release
        @(negedge clk);
        #(offset_of(index + 1));
        release_time = $realtime;
        release_rises = rises_by($realtime);
        rst_n = 1'b1;
        stray = !active.calibrate;

        // cal_en is read at release only
        repeat (FLIP_CLOCKS) @(posedge clk);
        #(offset_of(index + 2));
        if (active.flip)
            cal_en = !cal_en;

        if (active.abort_cycle >= 0)
            run_clocks = START_RISES + CYCLE_CLOCKS * active.abort_cycle + 12;
        else if (active.calibrate)
            run_clocks = START_RISES + CYCLE_CLOCKS * DONE_CYCLE + 2;
        else
            run_clocks = START_RISES + CYCLE_CLOCKS * SIGNAL_CYCLES;
        repeat (run_clocks - FLIP_CLOCKS) @(posedge clk);
        #(offset_of(index + 3));

        // stray decisions while the code is held
        if (active.calibrate && active.abort_cycle < 0) begin
            stray = 1'b1;
            repeat (CYCLE_CLOCKS * HOLD_CYCLES) @(posedge clk);
            #(offset_of(index));
        end

        finish_case();
    endtask

    function automatic void finish_case();
        int last_cycle = active.abort_cycle >= 0 ? active.abort_cycle : DONE_CYCLE;

        if (active.calibrate) begin
            for (int cycle = FIRST_TRIAL; cycle < last_cycle; cycle++) begin
                checks += 2;
                if (strobes_a[cycle] != 4 || strobes_b[cycle] != 4)
                    fail("strobes", $sformatf("cycle %0d has %0d A and %0d B strobes in its window, expected 4 and 4",
                                              cycle, strobes_a[cycle], strobes_b[cycle]));
            end
        end

        if (active.calibrate && active.abort_cycle < 0) begin
            checks++;
            if (!done_seen)
                fail("calibration time", "done never rose");
            else if (done_time - release_time > CAL_LIMIT)
                fail("calibration time", $sformatf("done %0.2f ns after release, limit %0.0f ns",
                                                   done_time - release_time, CAL_LIMIT));
            $display("case %-28s code %0d, expected %0d, done %0.2f ns after release, %0d failures",
                     active.name, code, final_code, done_time - release_time, case_failures);
        end else if (active.abort_cycle >= 0) begin
            $display("case %-28s reset in cycle %0d, %0d failures", active.name, active.abort_cycle, case_failures);
        end else begin
            $display("case %-28s signal cycles, code %0d, %0d failures", active.name, code, case_failures);
        end
        close_tally();

        // no check until the next case's reset, so that a wrong held code
        // is not counted again under the next case
        checking = 1'b0;
    endfunction

    // ------------------------------------------------------------ main
    initial begin
        string path;

        // the plant reads its decision delay from the active case, and may
        // see strobes from the random start before the first case
        active = ring_case(16);
        add_synthetic_cases();
        if ($value$plusargs("cases=%s", path))
            read_cases(path);

        // Two clocks with rst_n high come before the first reset, so that the
        // synchronizer output is high when rst_n falls. From an all-zero start
        // the edge-triggered model of the reset would see no falling edge,
        // where the level-sensitive flops in silicon are held in reset.
        repeat (2) @(posedge clk);

        foreach (cases[index])
            run_case(index);

        // last reset clears the held code
        label = "last reset";
        @(posedge clk);
        #(offset_of(1));
        rst_n = 1'b0;
        #(SETTLE);
        check_reset_state($sformatf("at reset assertion, %s", at_now()));
        repeat (RESET_CLOCKS) @(posedge clk);
        #1.0;
        close_tally();

        foreach (misses[index])
            $display("miss: %s", misses[index]);
        $display("celer_cal_tb: %0d failures, %0d cases, %0d checks", failures, cases.size(), checks);
        $finish;
    end

endmodule
