// Trim controller testbench

`timescale 1ns / 1ps

module trim_ctrl_tb;

    localparam int FIRST_WAIT = 240;
    localparam int NEXT_WAIT = 125;
    localparam int DECISIONS = 6;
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
    // It also counts edges from reset release, and only the first of them reads the fuses.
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

        // stored code at power-up, outside trim mode
        if (model_edges == 0 && !mode)
            model_code = stored_valid ? int'(stored) : 32;
        model_edges++;

        if (mode && !model_mode_last) begin
            model_code = 32;
            model_done = 1'b0;
            model_active = 1'b1;
            model_decision = 0;
            model_elapsed = 0;
        end else if (!mode) begin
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

    task automatic apply_reset(string where);
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        model_reset();
        #1 check({where, " in reset"});
        run_cycles(3, {where, " in reset"});
        #(HALF_PERIOD / 2) rst_n = 1'b1;
    endtask

    task automatic full_search(int pattern, string where);
        answers = pattern;
        answers_valid = 1'b1;
        trim_mode = 1'b1;
        run_cycles(FIRST_WAIT + (DECISIONS - 1) * NEXT_WAIT + 1, where);
        checks++;
        if (trim !== 6'(~pattern) || done !== 1'b1) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("FAIL %s: final trim = %b done = %b, expected %b done = 1",
                         where, trim, done, 6'(~pattern));
        end
    endtask

    // Edges after entry at which the search is interrupted
    int stops[] = '{1, 100, 238, 239, 240, 241, 300, 364, 365, 366, 600, 864, 865};

    initial begin
        int pattern;
        int cut;
        int code;
        int valid;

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
            run_cycles(2, $sformatf("reset at %0d, mode held", cut));
            full_search(pattern, $sformatf("reset at %0d, restart", cut));
            trim_mode = 1'b0;
            run_cycles(2, $sformatf("reset at %0d, exit", cut));
        end

        // trim mode left and entered again during a search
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
                run_cycles(1, $sformatf("load %0d valid %0d", code, valid));
                run_cycles(4, $sformatf("load %0d valid %0d, held", code, valid));
            end
        end
        $display("  %0d checks, %0d failures", checks, failures);

        // a search after every valid load, then trim mode left
        $display("trim-mode entry after a load: 64 codes");
        for (code = 0; code < 64; code++) begin
            fuse_code = 6'(code);
            fuse_valid = 1'b1;
            apply_reset($sformatf("entry after load %0d", code));
            run_cycles(2 + code % 3, $sformatf("entry after load %0d, idle", code));
            full_search((code * 29 + 7) % 64, $sformatf("entry after load %0d", code));
            trim_mode = 1'b0;
            run_cycles(3, $sformatf("entry after load %0d, exit", code));
        end
        $display("  %0d checks, %0d failures", checks, failures);

        // trim mode already high at reset release with a valid stored code
        $display("trim mode high at reset release: 8 codes");
        for (code = 5; code < 64; code += 8) begin
            fuse_code = 6'(code);
            fuse_valid = 1'b1;
            trim_mode = 1'b1;
            apply_reset($sformatf("mode high at release, code %0d", code));
            full_search(code ^ 42, $sformatf("mode high at release, code %0d", code));
            trim_mode = 1'b0;
            run_cycles(5, $sformatf("mode high at release, code %0d, exit", code));
        end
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
