// Loss of lock while locked
module esparl_lock_monitor #(
    parameter int WIDTH = 11
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             active,
    input  logic             phok,
    input  logic             window_done,
    input  logic [WIDTH-1:0] window_count,
    output logic             loss
);

    localparam int LOCK_COUNT  = 64;
    localparam int MAX_MISSES  = 3;

    logic [15:0] misses;
    logic [4:0]  miss_total;
    logic        count_bad;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            misses <= '0;
        end else if (!active) begin
            misses <= '0;
        end else begin
            misses <= {misses[14:0], ~phok};
        end
    end

    // misses in the last 16 cycles
    always_comb begin
        miss_total = '0;
        for (int i = 0; i < 16; i++) begin
            miss_total = miss_total + 5'(misses[i]);
        end
    end

    assign count_bad = window_count < WIDTH'(LOCK_COUNT - 1) || window_count > WIDTH'(LOCK_COUNT + 1);
    assign loss = active && (miss_total > 5'(MAX_MISSES) || (window_done && count_bad));

endmodule
