// Trim controller reset test

`timescale 1ns / 1ps

module trim_ctrl_reset_tb;

    localparam real HALF_PERIOD = 1953.0;

    logic       clk;
    logic       rst_n;
    logic       trim_mode;
    logic       above;
    logic [5:0] trim;
    logic       done;

    int unknown_total = 0;
    int samples = 0;

    trim_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .trim_mode(trim_mode),
        .above(above),
        .trim(trim),
        .done(done)
    );

    task automatic sample(string where);
        logic [6:0] outputs;
        int unknown;
        outputs = {trim, done};
        unknown = 0;
        foreach (outputs[index])
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown++;
        unknown_total += unknown;
        samples++;
        $display("%-28s trim = %b done = %b, %0d unknown", where, trim, done, unknown);
    endtask

    task automatic clock_cycle();
        #(HALF_PERIOD) clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
    endtask

    initial begin
        // Power up with every input unknown, then pull reset low while the
        // clock and the other inputs are still unknown.
        clk = 1'bx;
        rst_n = 1'bx;
        trim_mode = 1'bx;
        above = 1'bx;
        #(HALF_PERIOD) rst_n = 1'b0;
        #1 sample("reset, clock unknown");

        // run the clock in reset with trim mode and above unknown
        #(HALF_PERIOD) clk = 1'b0;
        repeat (3) clock_cycle();
        sample("reset, clock running");

        // release reset between edges with trim mode low and above unknown
        trim_mode = 1'b0;
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        #1 sample("reset released");

        repeat (4) clock_cycle();
        sample("four clocks, trim mode 0");

        if (samples != 4) begin
            $display("ERROR: %0d of 4 samples taken", samples);
            $fatal(1);
        end
        $display("unknown_outputs = %0d", unknown_total);
        $finish;
    end

endmodule
