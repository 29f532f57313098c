// Offset trim controller

module trim_ctrl #(
    parameter int FIRST_WAIT = 240,
    parameter int NEXT_WAIT = 125
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_mode,
    input  logic       above,
    input  logic [5:0] fuse_code,
    input  logic       fuse_valid,
    output logic [5:0] trim,
    output logic       done
);

    localparam logic [5:0] MID_CODE = 6'b100000;

    logic [1:0] reset_sync;
    logic       block_rst_n;
    logic       mode_last;
    logic       loaded;
    logic       locked;
    logic       lockout;
    logic [5:0] trial;
    logic [7:0] count;

    // Only these two flops see rst_n. It comes from the power-on reset with no relation to
    // clk, so its release is retimed here and every other flop leaves reset on one edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign block_rst_n = reset_sync[1];

    // A valid stored code locks trim mode out from the edge that loads it.
    assign lockout = loaded ? locked : fuse_valid;

    // The wait counter counts down to zero, so it is loaded with one less than the wait.
    always_ff @(posedge clk or negedge block_rst_n) begin
        if (!block_rst_n) begin
            mode_last <= 1'b0;
            loaded <= 1'b0;
            locked <= 1'b0;
            trim <= MID_CODE;
            trial <= 6'b0;
            count <= 8'd0;
            done <= 1'b0;
        end else begin
            mode_last <= trim_mode;
            loaded <= 1'b1;

            // Load the stored code on the first edge out of reset, whatever trim_mode is. The
            // select is a conditional operator so that an unknown fuse_valid shows as an unknown code.
            if (!loaded) begin
                trim <= fuse_valid ? fuse_code : MID_CODE;
                locked <= fuse_valid;
            end

            if (!lockout) begin
                // Leave trim mode. A search cut short goes back to mid-code, which is the
                // stored code of every die that is not locked out.
                if (!trim_mode) begin
                    if (trial != 6'b0)
                        trim <= MID_CODE;
                    trial <= 6'b0;

                // start a new search
                end else if (!mode_last) begin
                    trim <= MID_CODE;
                    trial <= MID_CODE;
                    count <= 8'(FIRST_WAIT - 1);
                    done <= 1'b0;

                // wait, then decide the trial bit and set the next one
                end else if (trial != 6'b0) begin
                    if (count != 8'd0) begin
                        count <= count - 8'd1;
                    end else begin
                        trim <= (above ? trim & ~trial : trim) | (trial >> 1);
                        trial <= trial >> 1;
                        count <= 8'(NEXT_WAIT - 1);
                        done <= trial[0];
                    end
                end
            end
        end
    end

endmodule
