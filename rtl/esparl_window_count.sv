// DIVCLK rises counted over a window of reference cycles
module esparl_window_count #(
    parameter int WIDTH = 11
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray_sync,
    input  logic             start,
    input  logic             long_window,
    input  logic             repeat_window,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    localparam int SHORT_CYCLES = 32;
    localparam int LONG_CYCLES  = 128;

    logic [WIDTH-1:0] position;
    logic [WIDTH-1:0] base;
    logic [7:0]       remaining;
    logic             running;
    logic             finished;

    // Gray to binary
    always_comb begin
        position = gray_sync;
        for (int i = 1; i < WIDTH; i++) begin
            position = position ^ (gray_sync >> i);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            base      <= '0;
            remaining <= '0;
            running   <= 1'b0;
            finished  <= 1'b0;
            count     <= '0;
        end else begin
            finished <= 1'b0;

            // a new start cancels any window still running
            if (start) begin
                base      <= position;
                remaining <= long_window ? 8'(LONG_CYCLES) : 8'(SHORT_CYCLES);
                running   <= 1'b1;
            end else if (running && remaining == 8'd1) begin
                finished  <= 1'b1;
                count     <= position - base;
                base      <= position;
                remaining <= long_window ? 8'(LONG_CYCLES) : 8'(SHORT_CYCLES);
                running   <= repeat_window;
            end else if (running) begin
                remaining <= remaining - 1'b1;
            end
        end
    end

    // A window that finished on the edge that raised start belongs to the measurement before
    // the restart, so its done is dropped. The sequencer raises measuring on that same edge
    // and would otherwise take the old count as the new window's.
    assign done = finished && !start;

endmodule
