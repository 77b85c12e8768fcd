// Mode controller of alpfold. It carries the lp pin into the bias setting lp_bias and raises valid
// when the held output is a settled sample of the present setting. Every register moves at the
// falling clock edge, where the hold phase starts, so lp_bias never changes during an amplification
// and valid is steady when the next stage samples late in p1. After reset and after each change of
// setting, valid stays low for BLANK_PERIODS clock periods.
module alp_ctrl #(
    // In the mode_enter and mode_leave runs at the slow corners the held output is back
    // within 4 mV at most two samples after a change and at its steady error after four,
    // so eight periods leave four of margin
    parameter int BLANK_PERIODS = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic lp,
    output logic lp_bias,
    output logic valid
);

    localparam int COUNT_BITS = $clog2(BLANK_PERIODS);
    localparam logic [COUNT_BITS-1:0] LAST = COUNT_BITS'(BLANK_PERIODS - 1);

    logic [1:0] reset_sync;
    logic [1:0] lp_sync;
    logic [COUNT_BITS-1:0] count;
    logic running;
    logic change;

    // reset: asserted at once, released at a falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign running = reset_sync[1];

    always_ff @(negedge clk or negedge running) begin
        if (!running) lp_sync <= 2'b00;
        else          lp_sync <= {lp_sync[0], lp};
    end

    assign change = lp_sync[1] != lp_bias;

    // setting and blanking
    // Every register resets to 0, so each flip-flop of the gate netlist holds its bit
    // uninverted, which the transistor benches rely on when they set the state by .ic.
    always_ff @(negedge clk or negedge running) begin
        if (!running) begin
            lp_bias <= 1'b0;
            count   <= '0;
            valid   <= 1'b0;
        end else if (change) begin
            lp_bias <= lp_sync[1];
            count   <= '0;
            valid   <= 1'b0;
        end else begin
            if (count != LAST) count <= count + 1'b1;
            valid <= count == LAST;
        end
    end

endmodule
