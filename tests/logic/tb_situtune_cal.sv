// Self-checking testbench of the calibration logic against a code-dependent oscillator.
`timescale 1ns / 1ps

module tb_situtune_cal;

    localparam real CLK_NS      = 50.0;
    localparam int  TARGET      = 223;  // the RTL default
    localparam int  FULL_CYCLES = 1106;
    localparam int  WARM_CYCLES = 194;
    localparam real WINDOW_S    = 128 * 50.0e-9;

    // Phase encoding of the sequencer
    localparam int IDLE     = 0;
    localparam int START    = 1;
    localparam int SETTLE   = 2;
    localparam int WINDOW   = 3;
    localparam int HANDOVER = 4;
    localparam int RESTORE  = 5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       warm = 1'b0;
    logic [6:0] code_in = 7'd0;
    logic       osc = 1'b0;
    logic [6:0] code;
    logic       done;
    logic       err;
    logic       win;
    logic       cal;
    logic       kick;

    situtune_cal dut (.*);

    always #(CLK_NS / 2) clk = ~clk;

    // RESULTS

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s (t = %0t)", what, $time);
        end
    endtask

    // OSCILLATOR MODEL

    real f_typ_hz = 20.0e6;
    bit  osc_stopped = 1'b0;
    bit  osc_stop_level = 1'b0;

    function automatic real osc_hz(input int trial);
        return f_typ_hz * (14.0 + trial + 0.5) / 44.5;
    endfunction

    int seed = 7;

    initial begin
        #($urandom(seed) % 40);
        forever begin
            if (osc_stopped) begin
                osc = osc_stop_level;
                #1;
            end else begin
                #(0.5e9 / osc_hz(code)) osc = ~osc;
            end
        end
    end

    // EDGES INSIDE WIN

    // Count the edges of osc that occur while win is high, as an analog
    // bench would from the waveforms. win is taken 1 ps after each change,
    // which drops its zero-width glitches and judges the edge that moves it
    // against its old value.
    logic win_late = 1'b0;
    int   win_edges = 0;
    int   step_count = 0;
    int   step_mismatch = 0;
    int   rule_errors = 0;
    int   decided_count = 0;  // count_now at the last decision

    always @(win) #0.001 win_late = win;

    always @(posedge win_late) win_edges = 0;

    always @(osc) if (win_late) win_edges++;

    int bit_index;

    always @(posedge clk) begin
        if (dut.phase == HANDOVER && dut.last_cycle) begin
            bit_index = dut.trial_bit;
            decided_count = dut.count_now;
            step_count++;
            if (decided_count != win_edges)
                step_mismatch++;
            #1;
            if (dut.phase != IDLE && code[bit_index] != (decided_count <= TARGET))
                rule_errors++;
        end
    end

    // HELPERS

    int cal_start_cycle;
    int cycle = 0;

    always @(posedge clk) cycle++;

    always @(posedge cal) cal_start_cycle = cycle;

    task automatic do_reset();
        en = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        repeat (2) @(posedge clk);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // Ideal count of a code, and the codes that a search can end on
    // when the window phase moves the count by one.
    function automatic real ideal_count(input int trial);
        return 2.0 * osc_hz(trial) * WINDOW_S;
    endfunction

    function automatic int highest_kept(input real slack);
        int best = 0;
        for (int trial = 0; trial < 128; trial++)
            if (ideal_count(trial) <= TARGET + slack)
                best = trial;
        return best;
    endfunction

    // Run one calibration and return its length in cycles, or -1 on a hang.
    task automatic run_calibration(output int cycles);
        int start;
        @(negedge clk) en = 1'b1;
        wait (cal === 1'b1);
        start = cycle;
        cycles = -1;
        for (int i = 0; i < 3000; i++) begin
            @(posedge clk);
            #1;
            if (done === 1'b1) begin
                cycles = cycle - start;
                break;
            end
        end
    endtask

    // CASES

    task automatic case_reset();
        do_reset();
        // Icarus 13 gives $isunknown of a concatenation wrongly, so reduce it
        check((^{code, done, err, win, cal, kick}) !== 1'bx, "reset: no unknown output");
        check(code == 7'd30, "reset: code 30");
        check(!done && !err && !cal && !kick && !win, "reset: done, err, cal, kick, win low");
        wait_cycles(100);
        check(code == 7'd30 && !cal, "reset: idle without en");
    endtask

    task automatic case_full(input real f_typ);
        int  cycles, kick_cycles, lowest, highest;
        bit  edge_error;
        f_typ_hz = f_typ;
        osc_stopped = 1'b0;
        do_reset();
        step_count = 0;
        step_mismatch = 0;
        rule_errors = 0;
        kick_cycles = 0;
        fork
            run_calibration(cycles);
            begin
                wait (cal === 1'b1);
                #1;
                while (cal === 1'b1) begin
                    if (kick) kick_cycles++;
                    @(posedge clk);
                    #1;
                end
            end
        join
        lowest  = highest_kept(-1.0);
        highest = highest_kept(1.0);
        edge_error = (ideal_count(0) > TARGET + 1 || ideal_count(127) <= TARGET - 1);
        check(cycles == FULL_CYCLES,
              $sformatf("full %.1f MHz: %0d cycles to done", f_typ / 1e6, cycles));
        check(kick_cycles == 8, $sformatf("full %.1f MHz: kick %0d cycles (2 at the start, 1 for each later trial)", f_typ / 1e6, kick_cycles));
        check(step_count == 7 && step_mismatch == 0,
              $sformatf("full %.1f MHz: count equals edges in win (%0d of %0d differ)",
                        f_typ / 1e6, step_mismatch, step_count));
        check(rule_errors == 0, $sformatf("full %.1f MHz: bit cleared exactly when count > target", f_typ / 1e6));
        check(code >= lowest && code <= highest,
              $sformatf("full %.1f MHz: code %0d in %0d..%0d", f_typ / 1e6, code, lowest, highest));
        check(!cal && done, $sformatf("full %.1f MHz: filter mode at done", f_typ / 1e6));
        check(err == (code == 0 || code == 127),
              $sformatf("full %.1f MHz: err %0d at code %0d", f_typ / 1e6, err, code));
        if (edge_error)
            check(err, $sformatf("full %.1f MHz: err outside the range", f_typ / 1e6));
        wait_cycles(50);
        check(done && code == dut.code, "full: done held after en stays high");
    endtask

    task automatic case_warm(input real f_typ, input int start_code);
        int cycles, count;
        f_typ_hz = f_typ;
        osc_stopped = 1'b0;
        do_reset();
        step_count = 0;
        step_mismatch = 0;
        rule_errors = 0;
        code_in = 7'(start_code);
        warm = 1'b1;
        run_calibration(cycles);
        warm = 1'b0;
        count = decided_count;
        check(cycles == WARM_CYCLES, $sformatf("warm %0d: %0d cycles to done", start_code, cycles));
        check(step_count == 1 && step_mismatch == 0, $sformatf("warm %0d: one step, count equals edges in win", start_code));
        check(code[6:1] == 6'(start_code >> 1), $sformatf("warm %0d: upper bits kept (code %0d)", start_code, code));
        check(code[0] == (count <= TARGET), $sformatf("warm %0d: LSB against count %0d", start_code, count));
        check(!err, $sformatf("warm %0d: no err", start_code));
    endtask

    // A first calibration leaves a code that differs from the reset code
    // and from every trial, then a second one is aborted. en is dropped so
    // that the abort reaches the sequencer, three clock edges later through
    // the synchroniser, at cycle abort_cycle of the second run.
    task automatic case_abort(input string name, input int expected_phase, input int abort_cycle, input bit use_warm);
        int cycles, held, phase_seen;
        f_typ_hz = 15.0e6;  // a held code well away from the reset code
        osc_stopped = 1'b0;
        do_reset();
        run_calibration(cycles);
        held = code;
        @(negedge clk) en = 1'b0;
        wait_cycles(5);
        code_in = 7'd20;
        warm = use_warm;
        @(negedge clk) en = 1'b1;
        wait (cal === 1'b1);
        repeat (abort_cycle - 3) @(posedge clk);
        #3 en = 1'b0;
        repeat (2) @(posedge clk);
        #1 phase_seen = dut.phase;
        @(posedge clk);
        #1;
        check(phase_seen == expected_phase,
              $sformatf("abort %s: reached in phase %0d", name, phase_seen));
        check(!cal && !done && !err && !kick, $sformatf("abort %s: cal, done, err, kick low", name));
        check(code == 7'(held) && held != 30, $sformatf("abort %s: code %0d restored to %0d", name, code, held));
        wait_cycles(200);
        check(code == 7'(held) && !cal && !done, $sformatf("abort %s: stays idle", name));
        warm = 1'b0;
    endtask

    task automatic case_stopped(input bit level);
        int cycles;
        osc_stop_level = level;
        osc_stopped = 1'b1;
        do_reset();
        run_calibration(cycles);
        check(cycles == FULL_CYCLES, $sformatf("osc held %0d: done after %0d cycles", level, cycles));
        check(err === 1'b1, $sformatf("osc held %0d: err", level));
        check(!cal, $sformatf("osc held %0d: filter mode", level));
        osc_stopped = 1'b0;
    endtask

    task automatic case_warm_stopped();
        int cycles;
        osc_stop_level = 1'b0;
        osc_stopped = 1'b1;
        do_reset();
        code_in = 7'd40;
        warm = 1'b1;
        run_calibration(cycles);
        warm = 1'b0;
        check(cycles == WARM_CYCLES, $sformatf("warm, osc held low: done after %0d cycles", cycles));
        check(code == 7'd41 && err === 1'b1, $sformatf("warm, osc held low: err at code %0d", code));
        osc_stopped = 1'b0;
    endtask

    task automatic case_stops_in_window();
        int cycles;
        f_typ_hz = 17.5e6;
        osc_stopped = 1'b0;
        do_reset();
        fork
            run_calibration(cycles);
            begin
                wait (cal === 1'b1);
                repeat (40 + 16 + 60) @(posedge clk);
                osc_stop_level = osc;
                osc_stopped = 1'b1;
            end
        join
        check(cycles == FULL_CYCLES, $sformatf("osc stops in a window: done after %0d cycles", cycles));
        check(err === 1'b1, "osc stops in a window: err");
        osc_stopped = 1'b0;
    endtask

    task automatic case_enabled_at_reset();
        int cycles;
        f_typ_hz = 17.5e6;
        osc_stopped = 1'b0;
        rst_n = 1'b0;
        en = 1'b1;
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        cycles = -1;
        for (int i = 0; i < 2000; i++) begin
            @(posedge clk);
            #1;
            if (done === 1'b1) begin
                cycles = i;
                break;
            end
        end
        check(cycles > 0 && code >= highest_kept(-1.0) && code <= highest_kept(1.0),
              $sformatf("en high through reset: calibrates once (code %0d)", code));
        en = 1'b0;
    endtask

    task automatic case_again();
        int cycles, first_code;
        f_typ_hz = 23.0e6;
        osc_stopped = 1'b0;
        do_reset();
        run_calibration(cycles);
        first_code = code;
        wait_cycles(20);
        @(negedge clk) en = 1'b0;
        wait_cycles(10);
        check(done && code == 7'(first_code), "again: done and code held with en low");
        f_typ_hz = 30.0e6;
        run_calibration(cycles);
        check(cycles == FULL_CYCLES, $sformatf("again: second calibration %0d cycles", cycles));
        check(code >= highest_kept(-1.0) && code <= highest_kept(1.0) && code != 7'(first_code),
              $sformatf("again: second code %0d follows the new frequency", code));
    endtask

    initial begin
        case_reset();

        case_full(5.0e6);
        case_full(7.0e6);
        case_full(12.0e6);
        case_full(17.5e6);
        case_full(20.0e6);
        case_full(23.0e6);
        case_full(31.0e6);
        case_full(45.0e6);
        case_full(58.0e6);
        case_full(70.0e6);

        case_warm(17.5e6, 36);
        case_warm(17.5e6, 37);
        case_warm(17.5e6, 20);
        case_warm(17.5e6, 60);

        case_abort("start",    START,    20,   1'b0);
        case_abort("settle",   SETTLE,   48,   1'b0);
        case_abort("window",   WINDOW,   120,  1'b0);
        case_abort("handover", HANDOVER, 187,  1'b0);
        case_abort("restore",  RESTORE,  1105, 1'b0);
        case_abort("warm window", WINDOW, 120, 1'b1);
        case_abort("warm restore", RESTORE, 193, 1'b1);

        case_stopped(1'b0);
        case_stopped(1'b1);
        case_warm_stopped();
        case_stops_in_window();
        case_again();
        case_enabled_at_reset();

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    initial begin
        #50ms;
        $display("FAIL bench timeout");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

endmodule
