// =============================================================================
// aldtick_cal_tb.sv
// Self-checking bench of the search around a ring model
// =============================================================================

`timescale 1ns / 1fs

module aldtick_cal_tb;

    // =========================================================================
    // Constants
    // =========================================================================

    localparam logic [4:0] RESET_CODE = 5'd18;

    // 32 MHz reference, and the bounds that a lock must prove
    localparam real REF_HALF_NS = 15.625;
    localparam real LOW_MHZ     = 16.0;
    localparam real HIGH_MHZ    = 16.25;

    // Search states, for placing a pause or a restart (state_t in the RTL)
    localparam logic [2:0] SETTLE   = 3'd2;
    localparam logic [2:0] WINDOW   = 3'd3;
    localparam logic [2:0] HANDBACK = 3'd4;

    // The R9 watchdog: 16 clk_osc cycles without a clk_ref beat, after two
    // cycles of reset release and three of cal_start synchronisation. The
    // bench allows 24 cycles, plus one 250 ns beat level after a stop.
    localparam int  WATCH_BOUND_CYCLES = 24;
    localparam real BEAT_LEVEL_NS      = 250.0;

    // clk_osc cycles from a cal_start rise until an old lock or a lost
    // reference is cleared (three of synchronisation, with margin)
    localparam real CLEAR_BOUND_CYCLES = 6.0;

    // A run that neither locks nor errs within this time has hung
    localparam real DONE_LIMIT_US = 40.0;

    // The whole bench stops here whatever happens
    localparam real BENCH_LIMIT_US = 20000.0;

    // =========================================================================
    // Device under test
    // =========================================================================

    logic       clk_ref   = 1'b0;
    logic       rst_n     = 1'b0;
    logic       en        = 1'b0;
    logic       cal_start = 1'b0;
    logic       clk_osc   = 1'b0;
    logic [4:0] code;
    logic       locked;
    logic       err;
    logic       railed;

`ifdef GATE_LEVEL
    aldtick_cal dut (
`else
    aldtick_cal #(.RESET_CODE(RESET_CODE)) dut (
`endif
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .en        (en),
        .cal_start (cal_start),
        .clk_osc   (clk_osc),
        .code      (code),
        .locked    (locked),
        .err       (err),
        .railed    (railed)
    );

    // =========================================================================
    // Bookkeeping
    // =========================================================================

    int    failures      = 0;
    int    case_failures = 0;
    string case_name     = "none";

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            case_failures++;
            $display("FAIL %s: %s (t = %0.3f us, code %0d, locked %b, err %b, railed %b)",
                     case_name, what, $realtime / 1000.0, code, locked, err, railed);
        end
    endtask

    // =========================================================================
    // Ring table
    // =========================================================================

    // Frequencies in Hz of codes 0 to 31, read from +ring_table=PATH
    real table_hz [0:31];
    bit  table_ok = 1'b0;

    function automatic bit blank(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic table_error(input string what);
        failures++;
        $display("FAIL ring table: %s", what);
    endtask

    task automatic read_table();
        string path;
        string line;
        string extra;
        int    fd;
        int    lines;
        int    items;
        int    code_read;
        real   value;

        if (!$value$plusargs("ring_table=%s", path)) begin
            table_error("no +ring_table=PATH given");
            return;
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            table_error({"cannot open ", path});
            return;
        end

        lines = 0;
        while ($fgets(line, fd) != 0) begin
            if (blank(line))
                continue;
            items = $sscanf(line, "%d %f %s", code_read, value, extra);
            if (items != 2 || lines > 31 || code_read != lines) begin
                table_error($sformatf("line %0d is not 'code frequency_hz' in order", lines + 1));
                $fclose(fd);
                return;
            end
            if (value < 1.0e6 || value > 1.0e9) begin
                table_error($sformatf("code %0d: %g Hz is not a ring frequency", code_read, value));
                $fclose(fd);
                return;
            end
            if (lines > 0 && value <= table_hz[lines - 1]) begin
                table_error($sformatf("frequency does not rise from code %0d to %0d", lines - 1, lines));
                $fclose(fd);
                return;
            end
            table_hz[lines] = value;
            lines++;
        end
        $fclose(fd);

        if (lines != 32) begin
            table_error($sformatf("%0d codes in place of 32", lines));
            return;
        end
        table_ok = 1'b1;
        $display("ring table: %0.4f MHz at code 0 to %0.4f MHz at code 31",
                 table_hz[0] / 1.0e6, table_hz[31] / 1.0e6);
    endtask

    // =========================================================================
    // Stimulus state, set by the cases
    // =========================================================================

    real scale          = 1.0;    // ring table factor
    bit  ref_on         = 1'b0;   // reference runs
    real ref_phase_ns   = 0.0;    // delay of the reference when it starts
    bit  osc_dead       = 1'b0;   // ring never starts
    real osc_startup_ns = 0.0;    // ring silent for this long after en
    real osc_phase_ns   = 0.0;    // extra delay of the first ring edge

    function automatic real freq_mhz(input int c);
        return scale * table_hz[c] / 1.0e6;
    endfunction

    // Scale that puts the ring at target_mhz halfway (in log) between codes
    // c and c + 1
    function automatic real scale_between(input int c, input real target_mhz);
        return target_mhz * 1.0e6 / $sqrt(table_hz[c] * table_hz[c + 1]);
    endfunction

    // f(c) <= 16.25 MHz and f(c + 1) > 16.0 MHz, unless railed
    function automatic bit code_correct(input logic [4:0] c);
        if ($isunknown(c))
            return 1'b0;
        return (c == 5'd31 || freq_mhz(c + 1) > LOW_MHZ) && (c == 5'd0 || freq_mhz(c) <= HIGH_MHZ);
    endfunction

    // =========================================================================
    // Reference clock
    // =========================================================================

    // A stop takes effect at the end of the running cycle, so clk_ref never
    // gives a short pulse. A restart waits ref_phase_ns first.
    always begin
        clk_ref = 1'b0;
        wait (ref_on);
        #(ref_phase_ns);
        while (ref_on) begin
            #(REF_HALF_NS) clk_ref = 1'b1;
            #(REF_HALF_NS) clk_ref = 1'b0;
        end
    end

    // =========================================================================
    // Ring model
    // =========================================================================

    // Edge times are kept as real numbers, so the half-period rounding does
    // not add up; the frequency follows the code at every half period.
    int  en_falls    = 0;
    bit  code_x_seen = 1'b0;
    real osc_next;

    always @(negedge en) en_falls++;

    function automatic real half_period_ns();
        if ($isunknown(code)) begin
            code_x_seen = 1'b1;
            return 0.5e9 / (scale * table_hz[0]);
        end
        return 0.5e9 / (scale * table_hz[code]);
    endfunction

    always begin : ring
        int generation;
        clk_osc = 1'b0;
        wait (en === 1'b1 && !osc_dead && table_ok);
        generation = en_falls;
        #(osc_startup_ns + osc_phase_ns);
        osc_next = $realtime;
        while (en === 1'b1 && !osc_dead && generation == en_falls) begin
            osc_next = osc_next + half_period_ns();
            #(osc_next - $realtime);
            clk_osc = ~clk_osc;
        end
        clk_osc = 1'b0;
    end

    // =========================================================================
    // Lock monitor
    // =========================================================================

    // Every rise of locked, in any case, must come with a correct code,
    // railed set exactly at code 0 or 31, and err low.
    int  lock_rises = 0;
    real lock_time  = 0.0;
    real en_time    = 0.0;

    always @(posedge en) en_time = $realtime;

    always @(posedge locked) begin
        #1;
        lock_rises++;
        lock_time = $realtime - 1.0;
        check(code_correct(code), $sformatf("locked at code %0d: f(c) = %0.4f MHz, f(c+1) = %0.4f MHz",
                                            code, freq_mhz(code), code == 5'd31 ? 0.0 : freq_mhz(code + 1)));
        check(railed === (code == 5'd0 || code == 5'd31), "railed disagrees with the code");
        check(err === 1'b0, "locked together with err");
    end

    // =========================================================================
    // Case helpers
    // =========================================================================

    // Everything off, reset with the reference stopped, then the reference on
    task automatic begin_case(input string name, input real case_scale, input real ref_phase,
                              input real osc_phase, input real startup_ns);
        case_name      = name;
        case_failures  = 0;
        en             = 1'b0;
        cal_start      = 1'b0;
        rst_n          = 1'b0;
        ref_on         = 1'b0;
        osc_dead       = 1'b0;
        #200;
        scale          = case_scale;
        ref_phase_ns   = ref_phase;
        osc_phase_ns   = osc_phase;
        osc_startup_ns = startup_ns;
        lock_rises     = 0;
        ref_on         = 1'b1;
        #100;
        rst_n          = 1'b1;
        #200;
    endtask

    task automatic end_case();
        check(!code_x_seen, "code unknown while the ring ran");
        code_x_seen = 1'b0;
        if (case_failures == 0)
            $display("case %s: pass", case_name);
        else
            $display("case %s: %0d failed", case_name, case_failures);
    endtask

    // Wait until locked or err, at most limit_us
    task automatic wait_done(input real limit_us);
        real t_end;
        t_end = $realtime + limit_us * 1000.0;
        while (locked !== 1'b1 && err !== 1'b1 && $realtime < t_end)
            #5;
    endtask

    // Wait until err, at most limit_us
    task automatic wait_err(input real limit_us);
        real t_end;
        t_end = $realtime + limit_us * 1000.0;
        while (err !== 1'b1 && $realtime < t_end)
            #5;
    endtask

    // Wait until the search is in state, testing bit bit_index; 0 on timeout
    task automatic wait_state(input logic [2:0] state, input int bit_index, output bit found);
        real t_end;
        t_end = $realtime + DONE_LIMIT_US * 1000.0;
        found = 1'b0;
        while (!found && $realtime < t_end) begin
            if (dut.state == state && dut.trial == (5'd1 << bit_index))
                found = 1'b1;
            else
                #5;
        end
        check(found, $sformatf("search never reached state %0d at bit %0d", state, bit_index));
    endtask

    // clk_osc cycles at the present ring from t_edge until err (on_err set)
    // or locked falls, polled every 1 ns; above limit_cycles if it never falls
    task automatic fall_cycles(input bit on_err, input real t_edge, input real limit_cycles, output real cycles);
        real osc_ns;
        osc_ns = 1.0e3 / freq_mhz(code);
        while ((on_err ? err : locked) === 1'b1 && $realtime - t_edge < (limit_cycles + 1.0) * osc_ns)
            #1;
        cycles = ($realtime - t_edge) / osc_ns;
    endtask

    // The outcome of a finished search at the present scale
    task automatic check_lock(input bit expect_railed);
        check(locked === 1'b1, "no lock");
        check(err === 1'b0, "err set");
        check(code_correct(code), $sformatf("code %0d outside f(c) <= 16.25 MHz, f(c+1) > 16.0 MHz", code));
        check(railed === expect_railed, expect_railed ? "railed not set" : "railed set");
    endtask

    // en and cal_start raised together, as at the end of the supply ramp
    task automatic search(input string name, input real case_scale, input real ref_phase,
                          input real osc_phase, input real startup_ns, input bit expect_railed);
        begin_case(name, case_scale, ref_phase, osc_phase, startup_ns);
        en        = 1'b1;
        cal_start = 1'b1;
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(expect_railed);
        check(lock_rises == 1, $sformatf("locked rose %0d times", lock_rises));
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    // Target in the middle, just inside both ends and beyond both ends
    task automatic case_targets();
        search("target_mid", scale_between(15, 16.1), 3.1, 11.0, 1000.0, 1'b0);
        end_case();
        search("target_code1", scale_between(1, 16.1), 9.4, 2.0, 1000.0, 1'b0);
        end_case();
        search("target_code30", scale_between(29, 16.1), 17.2, 5.0, 1000.0, 1'b0);
        end_case();
        search("railed_low", 16.6e6 / table_hz[0], 5.5, 7.0, 1000.0, 1'b1);
        check(code == 5'd0, "code not 0");
        end_case();
        search("railed_high", 15.6e6 / table_hz[31], 21.3, 3.0, 1000.0, 1'b1);
        check(code == 5'd31, "code not 31");
        end_case();
    endtask

    // A ring that never starts ends the warm-up with err after 224 cycles
    task automatic case_silent();
        begin_case("ring_silent", scale_between(15, 16.1), 0.0, 0.0, 0.0);
        osc_dead  = 1'b1;
        en        = 1'b1;
        cal_start = 1'b1;
        wait_done(DONE_LIMIT_US);
        check(err === 1'b1, "no err");
        check($realtime - en_time < 7500.0, "err later than 7.5 us");
        #5000;
        check(err === 1'b1 && locked === 1'b0, "err did not hold, or locked rose");
        check(lock_rises == 0, "locked rose");
        end_case();
    endtask

    // clk_ref stopped for pause_ns at a given point of the search: the result
    // is err without lock, or a lock at a correct code
    task automatic pause_at(input string name, input real pause_ns, input logic [2:0] state,
                            input int bit_index, input real after_ns);
        bit found;
        begin_case(name, scale_between(15, 16.1), 6.7, 13.0, 1000.0);
        en        = 1'b1;
        cal_start = 1'b1;
        wait_state(state, bit_index, found);
        #(after_ns);
        ref_on = 1'b0;
        #(pause_ns);
        ref_phase_ns = 4.9;
        ref_on       = 1'b1;
        wait_done(DONE_LIMIT_US);
        #2000;
        check(locked === 1'b1 || err === 1'b1, "neither locked nor err");
        if (err === 1'b1)
            check(locked === 1'b0, "locked together with err");
        else
            check_lock(1'b0);
        $display("  %0s: %0s, code %0d", name, err === 1'b1 ? "err" : "locked", code);
        end_case();
    endtask

    task automatic case_pauses();
        real pause_ns;
        for (int p = 0; p < 2; p++) begin
            pause_ns = p == 0 ? 2000.0 : 8000.0;
            pause_at($sformatf("ref_pause_%0dus_window4", p == 0 ? 2 : 8), pause_ns, WINDOW, 4, 1000.0);
            pause_at($sformatf("ref_pause_%0dus_window2", p == 0 ? 2 : 8), pause_ns, WINDOW, 2, 2500.0);
            pause_at($sformatf("ref_pause_%0dus_window0", p == 0 ? 2 : 8), pause_ns, WINDOW, 0, 3800.0);
            pause_at($sformatf("ref_pause_%0dus_settle1", p == 0 ? 2 : 8), pause_ns, SETTLE, 1, 50.0);
            pause_at($sformatf("ref_pause_%0dus_handback0", p == 0 ? 2 : 8), pause_ns, HANDBACK, 0, 0.0);
        end
    endtask

    // Ring at code 16 swept from 15.9 to 16.8 MHz in 19 steps, at six phases
    // of the reference and the ring; the two clocks are unrelated
    task automatic case_sweep();
        real ref_phases [0:5];
        real osc_phases [0:5];
        real startups   [0:5];
        real f16;
        int  sweep_failures;
        int  codes_seen [0:31];

        ref_phases = '{0.0, 7.3, 13.1, 22.7, 29.9, 3.9};
        osc_phases = '{0.0, 21.9, 4.4, 37.3, 11.6, 50.2};
        startups   = '{1000.0, 1500.0, 2300.0, 3000.0, 1170.0, 2710.0};
        sweep_failures = 0;
        for (int c = 0; c < 32; c++)
            codes_seen[c] = 0;

        for (int step = 0; step <= 18; step++) begin
            f16 = 15.9 + 0.05 * step;
            for (int phase = 0; phase < 6; phase++) begin
                search($sformatf("sweep_%0.3fMHz_phase%0d", f16, phase), f16 * 1.0e6 / table_hz[16],
                       ref_phases[phase], osc_phases[phase], startups[phase], 1'b0);
                if (!$isunknown(code))
                    codes_seen[code]++;
                sweep_failures += case_failures;
                if (case_failures != 0)
                    end_case();
            end
        end
        for (int c = 0; c < 32; c++)
            if (codes_seen[c] != 0)
                $display("  sweep: code %0d locked %0d times", c, codes_seen[c]);
        case_name     = "sweep (19 frequencies x 6 phases)";
        case_failures = sweep_failures;
        end_case();
    endtask

    // en and cal_start in either order, as levels or as a pulse
    task automatic case_order();
        real s;
        s = scale_between(15, 16.1);

        begin_case("order_en_first", s, 2.2, 6.0, 1000.0);
        en = 1'b1;
        #3000;
        cal_start = 1'b1;
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(1'b0);
        end_case();

        begin_case("order_start_first", s, 11.7, 9.0, 1000.0);
        cal_start = 1'b1;
        #1000;
        en = 1'b1;
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(1'b0);
        end_case();

        begin_case("order_start_pulse_before_en", s, 19.0, 1.0, 1000.0);
        cal_start = 1'b1;
        #100;
        cal_start = 1'b0;
        #1000;
        en = 1'b1;
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(1'b0);
        end_case();

        begin_case("order_start_pulse_after_en", s, 27.5, 3.0, 1000.0);
        en = 1'b1;
        #3000;
        cal_start = 1'b1;
        #100;
        cal_start = 1'b0;
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(1'b0);
        end_case();
    endtask

    // A restart in the middle of a search, with the ring moved at that
    // moment, runs a whole new search for the new ring; a restart after a
    // lock drops locked until the new result
    task automatic case_restart();
        bit  found;
        real restart_time;
        real cycles;

        begin_case("restart_mid_search", scale_between(15, 16.1), 8.8, 4.0, 1000.0);
        en        = 1'b1;
        cal_start = 1'b1;
        wait_state(WINDOW, 2, found);
        #1000;
        cal_start = 1'b0;
        #200;
        scale        = scale_between(7, 16.1);
        cal_start    = 1'b1;
        restart_time = $realtime;
        #17000;
        check(locked === 1'b0 && lock_rises == 0, "locked before the new search could end");
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(1'b0);
        check(lock_rises == 1, $sformatf("locked rose %0d times", lock_rises));
        $display("  restart_mid_search: locked at code %0d, %0.2f us after the restart",
                 code, (lock_time - restart_time) / 1000.0);
        end_case();

        begin_case("restart_after_lock", scale_between(15, 16.1), 8.8, 4.0, 1000.0);
        en        = 1'b1;
        cal_start = 1'b1;
        wait_done(DONE_LIMIT_US);
        #1000;
        check_lock(1'b0);
        cal_start = 1'b0;
        #500;
        scale     = scale_between(24, 16.1);
        cal_start = 1'b1;
        #1000;
        check(locked === 1'b0, "locked held through the restart");
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(1'b0);
        check(code >= 5'd23, "code not moved to the new ring");
        end_case();

        begin_case("restart_locked_fall", scale_between(15, 16.1), 23.6, 9.0, 1000.0);
        en        = 1'b1;
        cal_start = 1'b1;
        wait_done(DONE_LIMIT_US);
        #1000;
        check_lock(1'b0);
        cal_start = 1'b0;
        #500;
        scale        = scale_between(7, 16.1);
        cal_start    = 1'b1;
        restart_time = $realtime;
        fall_cycles(1'b0, restart_time, CLEAR_BOUND_CYCLES, cycles);
        check(cycles <= CLEAR_BOUND_CYCLES, $sformatf("locked held %0.1f clk_osc cycles after cal_start", cycles));
        $display("  restart_locked_fall: locked fell %0.1f clk_osc cycles after cal_start", cycles);
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(1'b0);
        check(code <= 5'd9, "code not moved to the new ring");
        check(lock_rises == 2, $sformatf("locked rose %0d times", lock_rises));
        end_case();
    endtask

    // en falling in the middle of a search and after a lock: no lock with a
    // half-done code, then locked, err and railed low; the code is held
    task automatic case_en_fall();
        bit          found;
        logic [4:0]  code_before;

        begin_case("en_fall_mid_search", scale_between(15, 16.1), 14.4, 8.0, 1000.0);
        en        = 1'b1;
        cal_start = 1'b1;
        wait_state(WINDOW, 1, found);
        #2000;
        code_before = code;
        en          = 1'b0;
        #1000;
        check(locked === 1'b0 && err === 1'b0 && railed === 1'b0, "outputs not idle after en fell");
        check(code === code_before, "code changed after en fell");
        #30000;
        check(lock_rises == 0, "locked rose after en fell");
        check(locked === 1'b0 && err === 1'b0 && railed === 1'b0, "outputs not idle 30 us after en fell");
        cal_start = 1'b0;
        #500;
        en        = 1'b1;
        cal_start = 1'b1;
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(1'b0);
        end_case();

        begin_case("en_fall_after_railed_lock", 16.6e6 / table_hz[0], 14.4, 8.0, 1000.0);
        en        = 1'b1;
        cal_start = 1'b1;
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(1'b1);
        en = 1'b0;
        #1000;
        check(locked === 1'b0 && err === 1'b0 && railed === 1'b0, "outputs not idle after en fell");
        end_case();
    endtask

    // R9: clk_ref absent, stopped during a search, or gated off after a lock
    task automatic case_ref_absent();
        real osc_ns;
        real bound_ns;
        real t_stop;
        real t_retry;
        real cycles;

        // Never started: the rest of the logic stays in reset
        begin_case("ref_absent", scale_between(15, 16.1), 0.0, 0.0, 3000.0);
        ref_on = 1'b0;
        rst_n  = 1'b0;
        #500;
        rst_n = 1'b1;
        #500;
        en        = 1'b1;
        cal_start = 1'b1;
        osc_ns    = 1.0e9 / freq_mhz(RESET_CODE) / 1.0e6;
        bound_ns  = 3000.0 + WATCH_BOUND_CYCLES * osc_ns;
        #2900;
        check(err === 1'b0, "err before the ring started");
        wait_err((bound_ns - 2900.0) / 1000.0);
        check(err === 1'b1, $sformatf("no err within %0.2f us of en", bound_ns / 1000.0));
        if (err === 1'b1)
            $display("  ref_absent: err %0.2f us after en (bound %0.2f us)",
                     ($realtime - en_time) / 1000.0, bound_ns / 1000.0);
        #20000;
        check(err === 1'b1 && locked === 1'b0, "err did not hold, or locked rose");
        check(code === RESET_CODE, "code left the reset code");
        check(lock_rises == 0, "locked rose");
        en = 1'b0;
        #100;
        check(err === 1'b0, "err held after en fell");
        end_case();

        // Stopped for good in the middle of a search
        begin_case("ref_stops_mid_search", scale_between(15, 16.1), 3.3, 0.0, 1000.0);
        en        = 1'b1;
        cal_start = 1'b1;
        #12000;
        ref_on   = 1'b0;
        t_stop   = $realtime;
        bound_ns = 2.0 * REF_HALF_NS + BEAT_LEVEL_NS + WATCH_BOUND_CYCLES * 1.0e9 / freq_mhz(0) / 1.0e6;
        wait_err(bound_ns / 1000.0);
        check(err === 1'b1, $sformatf("no err within %0.2f us of the stop", bound_ns / 1000.0));
        if (err === 1'b1)
            $display("  ref_stops_mid_search: err %0.2f us after the stop (bound %0.2f us)",
                     ($realtime - t_stop) / 1000.0, bound_ns / 1000.0);
        #20000;
        check(err === 1'b1 && locked === 1'b0 && lock_rises == 0, "err did not hold, or locked rose");
        end_case();

        // Gated off after a lock: no err, lock held
        begin_case("ref_gated_after_lock", scale_between(15, 16.1), 3.3, 0.0, 1000.0);
        en        = 1'b1;
        cal_start = 1'b1;
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(1'b0);
        ref_on = 1'b0;
        #20000;
        check(locked === 1'b1 && err === 1'b0, "lock lost or err raised with clk_ref gated after the lock");

        // A new cal_start with clk_ref still off cannot be served
        cal_start = 1'b0;
        #500;
        cal_start = 1'b1;
        t_stop    = $realtime;
        bound_ns  = WATCH_BOUND_CYCLES * 1.0e9 / freq_mhz(code) / 1.0e6;
        wait_err(bound_ns / 1000.0);
        check(err === 1'b1, $sformatf("no err within %0.2f us of a cal_start with clk_ref off", bound_ns / 1000.0));
        check(locked === 1'b0, "locked shown with err");
        end_case();

        // Gated after a lock, then cal_start: the old lock drops at once and
        // err follows. A second try with clk_ref still off fails the same way.
        begin_case("restart_ref_gated", scale_between(15, 16.1), 17.9, 6.0, 1000.0);
        en        = 1'b1;
        cal_start = 1'b1;
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(1'b0);
        ref_on = 1'b0;
        #2000;
        cal_start = 1'b0;
        #500;
        for (int attempt = 0; attempt < 2; attempt++) begin
            cal_start = 1'b1;
            t_retry   = $realtime;
            bound_ns  = WATCH_BOUND_CYCLES * 1.0e3 / freq_mhz(code);
            // The first try drops the old lock, the second clears the err of
            // the first; either within the synchroniser's few clk_osc cycles
            fall_cycles(attempt == 1, t_retry, CLEAR_BOUND_CYCLES, cycles);
            if (attempt == 0) begin
                check(cycles <= CLEAR_BOUND_CYCLES, $sformatf("locked held %0.1f clk_osc cycles after cal_start", cycles));
                $display("  restart_ref_gated: locked fell %0.1f clk_osc cycles after cal_start", cycles);
            end else begin
                check(cycles <= CLEAR_BOUND_CYCLES, $sformatf("err held %0.1f clk_osc cycles after the second cal_start", cycles));
                $display("  restart_ref_gated: err fell %0.1f clk_osc cycles after the second cal_start", cycles);
            end
            wait_err(bound_ns / 1000.0);
            check(err === 1'b1, $sformatf("no err within %0.2f us of cal_start %0d", bound_ns / 1000.0, attempt + 1));
            #10000;
            check(err === 1'b1 && locked === 1'b0, "err did not hold, or locked rose");
            cal_start = 1'b0;
            #500;
        end
        check(lock_rises == 1, $sformatf("locked rose %0d times", lock_rises));
        end_case();

        // Reference late at power-up: the request fails with err, and a
        // retry with en held high searches once clk_ref runs
        begin_case("ref_late_retry", scale_between(15, 16.1), 0.0, 0.0, 1000.0);
        ref_on = 1'b0;
        rst_n  = 1'b0;
        #500;
        rst_n = 1'b1;
        #500;
        en        = 1'b1;
        cal_start = 1'b1;
        bound_ns  = 1000.0 + WATCH_BOUND_CYCLES * 1.0e3 / freq_mhz(RESET_CODE);
        wait_err(bound_ns / 1000.0);
        check(err === 1'b1, $sformatf("no err within %0.2f us of en", bound_ns / 1000.0));
        #5000;

        ref_phase_ns = 7.7;
        ref_on       = 1'b1;
        #10000;
        check(err === 1'b1 && locked === 1'b0 && code === RESET_CODE,
              "the request from before the loss started a search");

        cal_start = 1'b0;
        #500;
        cal_start = 1'b1;
        t_retry   = $realtime;
        fall_cycles(1'b1, t_retry, CLEAR_BOUND_CYCLES, cycles);
        check(cycles <= CLEAR_BOUND_CYCLES, $sformatf("err held %0.1f clk_osc cycles after the retry", cycles));
        $display("  ref_late_retry: err fell %0.1f clk_osc cycles after the retry", cycles);
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(1'b0);
        check(lock_rises == 1, $sformatf("locked rose %0d times", lock_rises));
        if (locked === 1'b1)
            $display("  ref_late_retry: locked at code %0d, %0.2f us after the retry",
                     code, (lock_time - t_retry) / 1000.0);
        end_case();

        // Stopped in the middle of a search and back: the frozen search is
        // dropped, and a retry runs a new one
        begin_case("ref_stop_retry", scale_between(15, 16.1), 12.1, 2.0, 1000.0);
        en        = 1'b1;
        cal_start = 1'b1;
        #12000;
        ref_on = 1'b0;
        wait_err(DONE_LIMIT_US);
        check(err === 1'b1, "no err after the stop");
        #3000;
        ref_phase_ns = 19.3;
        ref_on       = 1'b1;
        #5000;
        check(err === 1'b1 && locked === 1'b0 && lock_rises == 0, "err cleared or locked rose without a retry");

        cal_start = 1'b0;
        #500;
        cal_start = 1'b1;
        t_retry   = $realtime;
        fall_cycles(1'b1, t_retry, CLEAR_BOUND_CYCLES, cycles);
        check(cycles <= CLEAR_BOUND_CYCLES, $sformatf("err held %0.1f clk_osc cycles after the retry", cycles));
        wait_done(DONE_LIMIT_US);
        #100;
        check_lock(1'b0);
        check(lock_rises == 1, $sformatf("locked rose %0d times", lock_rises));
        end_case();
    endtask

    // Lock time from en at 16 MHz, with the ring silent for 3 us after en
    task automatic case_lock_time();
        search("lock_time", scale_between(15, 16.0), 12.5, 0.0, 3000.0, 1'b0);
        $display("  lock_time: %0.2f us from en, limit 30 us", (lock_time - en_time) / 1000.0);
        check(lock_time - en_time < 30000.0, "lock later than 30 us after en");
        end_case();
    endtask

    // =========================================================================
    // Run
    // =========================================================================

    initial begin
        read_table();
        if (table_ok) begin
            case_targets();
            case_silent();
            case_pauses();
            case_sweep();
            case_order();
            case_restart();
            case_en_fall();
            case_ref_absent();
            case_lock_time();
        end else begin
            $display("no case run: the ring table is missing or garbled");
        end
        $display("failures = %0d", failures);
        $finish;
    end

    // Nothing should get here: a hung wait counts as one failure
    initial begin
        #(BENCH_LIMIT_US * 1000.0);
        $display("FAIL %s: the bench ran past %0.0f us", case_name, BENCH_LIMIT_US);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
