// Free-running Gray counter on DIVCLK
module esparl_gray_counter #(
    parameter int WIDTH = 11
) (
    input  logic             divclk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic             div_rst_n;
    logic [WIDTH-1:0] binary;
    logic [WIDTH-1:0] binary_next;

    // DIVCLK may be stopped during reset, so the release is timed by DIVCLK itself
    esparl_reset_sync reset_sync (
        .clk       (divclk),
        .rst_n     (rst_n),
        .rst_sync_n(div_rst_n)
    );

    assign binary_next = binary + 1'b1;

    always_ff @(posedge divclk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule
