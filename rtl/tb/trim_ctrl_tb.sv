// Trim controller testbench

`timescale 1ns / 1ps

module trim_ctrl_tb;

    localparam int FIRST_WAIT = 240;
    localparam int NEXT_WAIT = 125;
    localparam int DECISIONS = 6;
    localparam int SYNC_EDGES = 2;
    localparam real HALF_PERIOD = 1953.0;
    localparam int MAX_CYCLES = 400000;
    localparam int REPORT_LIMIT = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       trim_mode = 1'b0;
    logic       above = 1'b0;
    logic [5:0] fuse_code = 6'd0;
    logic       fuse_valid = 1'b0;
    logic [5:0] trim;
    logic       done;

    trim_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .trim_mode(trim_mode),
        .above(above),
        .fuse_code(fuse_code),
        .fuse_valid(fuse_valid),
        .trim(trim),
        .done(done)
    );

    // Reference of the tester's procedure. It counts edges up from the last code change
    // and keeps the decision index, unlike the controller's down-counter and bit mask.
    // It also counts edges from reset release. The first SYNC_EDGES of them only retime the
    // release, and the next one reads the fuses.
    int       model_sync;
    int       model_stored;
    bit       model_locked;
    int       model_code;
    bit       model_done;
    bit       model_active;
    int       model_decision;
    int       model_elapsed;
    bit       model_mode_last;
    int       model_edges;

    int       checks = 0;
    int       failures = 0;
    int       cycles = 0;
    int       answers = 0;
    bit       answers_valid = 1'b0;
    bit       fuse_noise = 1'b0;
    bit [31:0] noise = 32'h1d87_2b41;

    function automatic void model_reset();
        model_sync = 0;
        model_stored = 32;
        model_locked = 1'b0;
        model_code = 32;
        model_done = 1'b0;
        model_active = 1'b0;
        model_decision = 0;
        model_elapsed = 0;
        model_mode_last = 1'b0;
        model_edges = 0;
    endfunction

    function automatic void model_edge(bit mode, bit answer, bit [5:0] stored, bit stored_valid);
        int wait_cycles;
        int bit_index;

        // the block is still in reset on the synchronizer's edges
        if (model_sync < SYNC_EDGES) begin
            model_sync++;
            return;
        end

        // stored code at power-up, which a valid code keeps against trim mode
        if (model_edges == 0) begin
            model_stored = stored_valid ? int'(stored) : 32;
            model_locked = stored_valid;
            model_code = model_stored;
        end
        model_edges++;
        if (model_locked)
            return;

        if (mode && !model_mode_last) begin
            model_code = 32;
            model_done = 1'b0;
            model_active = 1'b1;
            model_decision = 0;
            model_elapsed = 0;
        end else if (!mode) begin
            if (model_active)
                model_code = model_stored;
            model_active = 1'b0;
        end else if (model_active) begin
            model_elapsed++;
            wait_cycles = (model_decision == 0) ? FIRST_WAIT : NEXT_WAIT;
            if (model_elapsed == wait_cycles) begin
                bit_index = DECISIONS - 1 - model_decision;
                if (answer) model_code = model_code & ~(1 << bit_index);
                if (bit_index > 0) model_code = model_code | (1 << (bit_index - 1));
                model_decision++;
                model_elapsed = 0;
                if (model_decision == DECISIONS) begin
                    model_done = 1'b1;
                    model_active = 1'b0;
                end
            end
        end
        model_mode_last = mode;
    endfunction

    // True when the coming rising edge is a decision edge of the reference
    function automatic bit decision_next(bit mode);
        int wait_cycles;
        wait_cycles = (model_decision == 0) ? FIRST_WAIT : NEXT_WAIT;
        return mode && model_mode_last && model_active && (model_elapsed + 1 == wait_cycles);
    endfunction

    function automatic bit next_noise();
        noise = {noise[30:0], noise[31] ^ noise[21] ^ noise[1] ^ noise[0]};
        return noise[0];
    endfunction

    function automatic int next_number(int limit);
        int value = 0;
        repeat (16) value = (value << 1) | int'(next_noise());
        return value % limit;
    endfunction

    task automatic check(string where);
        checks += 2;
        if (trim !== 6'(model_code)) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("FAIL %s cycle %0d: trim = %b, expected %b", where, cycles, trim, 6'(model_code));
        end
        if (done !== model_done) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("FAIL %s cycle %0d: done = %b, expected %b", where, cycles, done, model_done);
        end
    endtask

    // Drive above between edges, as the tester strobes it at the falling edge. On a decision
    // edge it carries the scripted answer; elsewhere it is noise, so sampling on a wrong edge shows.
    // The fuse inputs get noise too once the code has loaded, because they must then be ignored.
    task automatic drive_inputs();
        if (answers_valid && decision_next(trim_mode))
            above = answers[DECISIONS - 1 - model_decision];
        else
            above = next_noise();
        if (fuse_noise && model_edges > 0) begin
            fuse_code = 6'(next_number(64));
            fuse_valid = next_noise();
        end
    endtask

    task automatic run_cycles(int count, string where);
        repeat (count) begin
            drive_inputs();
            #(HALF_PERIOD) clk = 1'b1;
            if (rst_n) model_edge(trim_mode, above, fuse_code, fuse_valid);
            cycles++;
            if (cycles > MAX_CYCLES) begin
                $display("ERROR: bench ran past %0d cycles", MAX_CYCLES);
                $fatal(1);
            end
            #1 check(where);
            #(HALF_PERIOD - 1) clk = 1'b0;
        end
    endtask

    // Release times after the falling edge, spread over the clock period. The release never
    // falls on a rising edge, where a zero-delay run would make it a race of the simulator.
    real release_phases[] = '{1.0, HALF_PERIOD / 4, HALF_PERIOD / 2, HALF_PERIOD - 1.0,
                              HALF_PERIOD + 0.5, HALF_PERIOD + 2.0, HALF_PERIOD * 1.5,
                              2 * HALF_PERIOD - 1.0};
    int release_index = 0;

    // Assert reset, clock it and release it at the next phase of the list, during the next cycle
    task automatic apply_reset(string where);
        real release_delay;
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        model_reset();
        #1 check({where, " in reset"});
        run_cycles(3, {where, " in reset"});
        release_delay = release_phases[release_index];
        release_index = (release_index + 1) % release_phases.size();
        fork
            /* verilator lint_off ZERODLY */
            #(release_delay) rst_n = 1'b1;
            /* verilator lint_on ZERODLY */
        join_none
    endtask

    // Clock until the next edge is the block's first edge out of reset
    task automatic leave_reset(string where);
        while (model_sync < SYNC_EDGES)
            run_cycles(1, {where, ", leaving reset"});
    endtask

    task automatic expect_state(int code, bit expected_done, string where);
        checks++;
        if ({26'd0, trim} !== code || done !== expected_done) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("FAIL %s: trim = %b done = %b, expected %b done = %b",
                         where, trim, done, 6'(code), expected_done);
        end
    endtask

    task automatic full_search(int pattern, string where);
        answers = pattern;
        answers_valid = 1'b1;
        trim_mode = 1'b1;
        run_cycles(FIRST_WAIT + (DECISIONS - 1) * NEXT_WAIT + 1, where);
        expect_state(~pattern & 63, 1'b1, {where, ", final"});
    endtask

    // The same tester traffic on a die whose valid stored code locks trim mode out
    task automatic locked_search(int pattern, int stored, string where);
        answers = pattern;
        answers_valid = 1'b1;
        trim_mode = 1'b1;
        run_cycles(FIRST_WAIT + (DECISIONS - 1) * NEXT_WAIT + 1, where);
        expect_state(stored, 1'b0, {where, ", final"});
    endtask

    // Edges after entry at which the search is interrupted
    int stops[] = '{1, 100, 238, 239, 240, 241, 300, 364, 365, 366, 600, 864, 865};

    initial begin
        int pattern;
        int cut;
        int code;
        int valid;
        int phase;

        // Clock the block before the first reset. Verilator starts every flop at zero, so the
        // synchronizer's output would already be low and the falling edge that resets the rest
        // of the block would never come before the first clock edge.
        repeat (SYNC_EDGES) begin
            #(HALF_PERIOD) clk = 1'b1;
            #(HALF_PERIOD) clk = 1'b0;
        end

        model_reset();
        apply_reset("initial");
        run_cycles(5, "idle");

        // every answer pattern, trim mode dropped between searches
        $display("full searches: 64 answer patterns");
        for (pattern = 0; pattern < 64; pattern++) begin
            full_search(pattern, $sformatf("pattern %0d", pattern));
            trim_mode = 1'b0;
            run_cycles(3, $sformatf("after pattern %0d", pattern));
            if (pattern % 16 == 15)
                $display("  patterns up to %0d: %0d checks, %0d failures", pattern, checks, failures);
        end

        // reset during a search
        $display("resets during a search: %0d points", stops.size());
        foreach (stops[index]) begin
            cut = stops[index];
            pattern = (index * 23 + 5) % 64;
            answers = pattern;
            answers_valid = 1'b1;
            trim_mode = 1'b1;
            run_cycles(cut, $sformatf("reset at %0d", cut));
            apply_reset($sformatf("reset at %0d", cut));
            leave_reset($sformatf("reset at %0d", cut));
            run_cycles(2, $sformatf("reset at %0d, mode held", cut));
            full_search(pattern, $sformatf("reset at %0d, restart", cut));
            trim_mode = 1'b0;
            run_cycles(2, $sformatf("reset at %0d, exit", cut));
        end

        // trim mode left and entered again during a search, no valid stored code
        $display("exits during a search: %0d points", stops.size());
        foreach (stops[index]) begin
            cut = stops[index];
            pattern = (index * 37 + 11) % 64;
            answers = pattern;
            answers_valid = 1'b1;
            trim_mode = 1'b1;
            run_cycles(cut, $sformatf("exit at %0d", cut));
            trim_mode = 1'b0;
            run_cycles(1 + index % 4, $sformatf("exit at %0d, held", cut));
            if (cut < FIRST_WAIT + (DECISIONS - 1) * NEXT_WAIT)
                expect_state(32, 1'b0, $sformatf("exit at %0d, back to the stored code", cut));
            full_search(pattern, $sformatf("exit at %0d, re-entry", cut));
            trim_mode = 1'b0;
            run_cycles(2, $sformatf("exit at %0d, after", cut));
        end

        // trim mode held after done, then a new entry after done
        $display("trim mode held after done");
        full_search(45, "held after done");
        run_cycles(1000, "held after done");
        trim_mode = 1'b0;
        run_cycles(50, "idle after done");
        expect_state(~45 & 63, 1'b1, "idle after done");
        full_search(18, "entry after done");
        trim_mode = 1'b0;
        run_cycles(3, "idle after second search");

        // every stored code, valid and not, then scrambled fuse inputs after the load
        $display("stored-code loads: 64 codes, valid and not valid");
        fuse_noise = 1'b1;
        for (code = 0; code < 64; code++) begin
            for (valid = 0; valid < 2; valid++) begin
                fuse_code = 6'(code);
                fuse_valid = valid[0];
                apply_reset($sformatf("load %0d valid %0d", code, valid));
                leave_reset($sformatf("load %0d valid %0d", code, valid));
                run_cycles(1, $sformatf("load %0d valid %0d", code, valid));
                run_cycles(4, $sformatf("load %0d valid %0d, held", code, valid));
                expect_state(valid != 0 ? code : 32, 1'b0, $sformatf("load %0d valid %0d, held", code, valid));
            end
        end
        $display("  %0d checks, %0d failures", checks, failures);

        // trim-mode entry after every load: locked out when valid, a search when not
        $display("trim-mode entry after a load: 64 codes, valid and not valid");
        for (code = 0; code < 64; code++) begin
            for (valid = 0; valid < 2; valid++) begin
                fuse_code = 6'(code);
                fuse_valid = valid[0];
                apply_reset($sformatf("entry after load %0d valid %0d", code, valid));
                run_cycles(SYNC_EDGES + 2 + code % 3, $sformatf("entry after load %0d valid %0d, idle", code, valid));
                pattern = (code * 29 + 7) % 64;
                if (valid != 0)
                    locked_search(pattern, code, $sformatf("entry after load %0d valid 1", code));
                else
                    full_search(pattern, $sformatf("entry after load %0d valid 0", code));
                trim_mode = 1'b0;
                run_cycles(3, $sformatf("entry after load %0d valid %0d, exit", code, valid));
            end
        end
        $display("  %0d checks, %0d failures", checks, failures);

        // trim mode already high at reset release: a search without a valid code, none with one
        $display("trim mode high at reset release: 8 codes, valid and not valid");
        for (code = 5; code < 64; code += 8) begin
            for (valid = 0; valid < 2; valid++) begin
                fuse_code = 6'(code);
                fuse_valid = valid[0];
                trim_mode = 1'b1;
                apply_reset($sformatf("mode high at release, code %0d valid %0d", code, valid));
                leave_reset($sformatf("mode high at release, code %0d valid %0d", code, valid));
                if (valid != 0)
                    locked_search(code ^ 42, code, $sformatf("mode high at release, code %0d valid 1", code));
                else
                    full_search(code ^ 42, $sformatf("mode high at release, code %0d valid 0", code));
                trim_mode = 1'b0;
                run_cycles(5, $sformatf("mode high at release, code %0d valid %0d, exit", code, valid));
            end
        end
        $display("  %0d checks, %0d failures", checks, failures);

        // reset released at every phase of the clock, with a load and with a search at release
        $display("reset release phases: %0d", release_phases.size());
        for (phase = 0; phase < release_phases.size(); phase++) begin
            code = (phase * 11 + 3) % 64;
            fuse_code = 6'(code);
            fuse_valid = 1'b1;
            trim_mode = 1'b0;
            release_index = phase;
            apply_reset($sformatf("release phase %0d, load %0d", phase, code));
            run_cycles(SYNC_EDGES + 4, $sformatf("release phase %0d, load %0d", phase, code));
            expect_state(code, 1'b0, $sformatf("release phase %0d, load %0d", phase, code));

            fuse_valid = 1'b0;
            trim_mode = 1'b1;
            release_index = phase;
            apply_reset($sformatf("release phase %0d, search", phase));
            leave_reset($sformatf("release phase %0d, search", phase));
            full_search((phase * 13 + 1) % 64, $sformatf("release phase %0d, search", phase));
            trim_mode = 1'b0;
            run_cycles(3, $sformatf("release phase %0d, exit", phase));
        end
        $display("  %0d checks, %0d failures", checks, failures);

        // one-cycle trim_mode pulses after the load
        $display("trim_mode pulses after a load: 16 codes, valid and not valid");
        for (code = 2; code < 64; code += 4) begin
            for (valid = 0; valid < 2; valid++) begin
                fuse_code = 6'(code);
                fuse_valid = valid[0];
                trim_mode = 1'b0;
                apply_reset($sformatf("pulse after load %0d valid %0d", code, valid));
                run_cycles(SYNC_EDGES + 3, $sformatf("pulse after load %0d valid %0d, idle", code, valid));
                trim_mode = 1'b1;
                run_cycles(1, $sformatf("pulse after load %0d valid %0d, pulse", code, valid));
                trim_mode = 1'b0;
                run_cycles(FIRST_WAIT + 10, $sformatf("pulse after load %0d valid %0d, after", code, valid));
                expect_state(valid != 0 ? code : 32, 1'b0, $sformatf("pulse after load %0d valid %0d", code, valid));
            end
        end
        $display("  %0d checks, %0d failures", checks, failures);

        // trim mode left before done on a die with a valid stored code
        $display("exits before done with a valid stored code: %0d points", stops.size());
        foreach (stops[index]) begin
            cut = stops[index];
            code = (index * 19 + 6) % 64;
            fuse_code = 6'(code);
            fuse_valid = 1'b1;
            trim_mode = 1'b0;
            apply_reset($sformatf("valid %0d, exit at %0d", code, cut));
            run_cycles(SYNC_EDGES + 2, $sformatf("valid %0d, exit at %0d, idle", code, cut));
            answers = (index * 37 + 11) % 64;
            answers_valid = 1'b1;
            trim_mode = 1'b1;
            run_cycles(cut, $sformatf("valid %0d, exit at %0d", code, cut));
            trim_mode = 1'b0;
            run_cycles(1 + index % 4, $sformatf("valid %0d, exit at %0d, held", code, cut));
            expect_state(code, 1'b0, $sformatf("valid %0d, exit at %0d", code, cut));
        end
        fuse_valid = 1'b0;
        $display("  %0d checks, %0d failures", checks, failures);

        // random trim mode, answers, stored codes and resets
        $display("random traffic: 400 bursts");
        answers_valid = 1'b0;
        repeat (400) begin
            trim_mode = next_number(8) != 0;
            run_cycles(1 + next_number(200), "random");
            if (next_number(50) == 0) begin
                fuse_code = 6'(next_number(64));
                fuse_valid = next_noise();
                apply_reset("random");
            end
        end

        if (checks == 0) begin
            $display("ERROR: no checks ran");
            $fatal(1);
        end
        $display("%0d checks over %0d cycles", checks, cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
