// Trim controller reset test

`timescale 1ns / 1ps

module trim_ctrl_reset_tb;

    localparam real HALF_PERIOD = 1953.0;
    localparam int SAMPLES = 5;
    localparam int SYNC_EDGES = 2;

    logic       clk;
    logic       rst_n;
    logic       trim_mode;
    logic       above;
    logic [5:0] fuse_code;
    logic       fuse_valid;
    logic [5:0] trim;
    logic       done;

    int unknown_total = 0;
    int samples = 0;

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

    function automatic int unknown_bits();
        logic [6:0] outputs;
        int count;
        outputs = {trim, done};
        count = 0;
        foreach (outputs[index])
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) count++;
        return count;
    endfunction

    task automatic sample(string where);
        int unknown;
        unknown = unknown_bits();
        unknown_total += unknown;
        samples++;
        $display("%-36s trim = %b done = %b, %0d unknown", where, trim, done, unknown);
    endtask

    task automatic clock_cycle();
        #(HALF_PERIOD) clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
    endtask

    initial begin
        int unknown;

        // Power up with every input unknown, then pull reset low while the
        // clock and the other inputs are still unknown.
        clk = 1'bx;
        rst_n = 1'bx;
        trim_mode = 1'bx;
        above = 1'bx;
        fuse_code = 6'bx;
        fuse_valid = 1'bx;
        #(HALF_PERIOD) rst_n = 1'b0;
        #1 sample("reset, clock unknown");

        // run the clock in reset with trim mode, above and the fuses unknown
        #(HALF_PERIOD) clk = 1'b0;
        repeat (3) clock_cycle();
        sample("reset, clock running");

        // release reset with trim mode and fuse_valid low, the stored code unknown
        trim_mode = 1'b0;
        fuse_valid = 1'b0;
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        #1 sample("reset released");

        repeat (4) clock_cycle();
        sample("four clocks, trim mode 0");

        // fuse inputs unknown again after the load
        fuse_valid = 1'bx;
        repeat (4) clock_cycle();
        sample("four clocks, fuses unknown");

        if (samples != SAMPLES) begin
            $display("ERROR: %0d of %0d samples taken", samples, SAMPLES);
            $fatal(1);
        end

        // A release with fuse_valid unknown is outside the block's contract and is not
        // counted. It must give an unknown code, or the simulation would hide an undriven fuse.
        // The load comes on the third edge after the release, past the reset synchronizer.
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        repeat (SYNC_EDGES + 1) clock_cycle();
        unknown = unknown_bits();
        $display("%-36s trim = %b done = %b, %0d unknown, not counted",
                 "release with fuse_valid unknown", trim, done, unknown);
        if (unknown == 0) begin
            $display("ERROR: fuse_valid unknown at release gave a known code");
            $fatal(1);
        end

        $display("unknown_outputs = %0d", unknown_total);
        $finish;
    end

endmodule
