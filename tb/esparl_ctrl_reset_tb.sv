// Reset test of esparl_ctrl: no output bit may be unknown once reset is asserted
`timescale 1ns / 1ps

module esparl_ctrl_reset_tb;

    logic       refclk  = 1'b0;
    logic       rst_n   = 1'b1;
    logic       divclk  = 1'b0;
    logic       phok    = 1'b0;
    logic       psel    = 1'b0;
    logic       penable = 1'b0;
    logic       pwrite  = 1'b0;
    logic [3:0] paddr   = 4'h0;
    logic [7:0] pwdata  = 8'h00;

    logic [7:0] prdata;
    logic       en;
    logic [3:0] band;
    logic [4:0] icp;
    logic [1:0] nsel;
    logic [1:0] vset;
    logic       loop_en;
    logic       lock;

    logic       checking  = 1'b0;
    logic       toggling  = 1'b0;
    integer     unknowns  = 0;
    integer     samples   = 0;
    integer     seed      = 7;

    esparl_ctrl dut (
        .refclk (refclk),
        .rst_n  (rst_n),
        .divclk (divclk),
        .phok   (phok),
        .psel   (psel),
        .penable(penable),
        .pwrite (pwrite),
        .paddr  (paddr),
        .pwdata (pwdata),
        .prdata (prdata),
        .en     (en),
        .band   (band),
        .icp    (icp),
        .nsel   (nsel),
        .vset   (vset),
        .loop_en(loop_en),
        .lock   (lock)
    );

    always #10 refclk = ~refclk;

    // DIVCLK near 100 MHz but off the reference grid, so its edges walk through REFCLK
    always begin
        #4.87;
        if (toggling) divclk = ~divclk;
    end

    always @(posedge refclk) begin
        if (toggling) phok <= #3 ($random(seed) % 4) != 0;
    end

    function automatic integer unknown_bits(input logic [28:0] value);
        integer total = 0;
        for (int i = 0; i < 29; i++) begin
            if ($isunknown(value[i])) total++;
        end
        return total;
    endfunction

    // outputs sampled just after every REFCLK edge and halfway between edges
    always @(posedge refclk or negedge refclk) begin
        if (checking) begin
            #1;
            samples  = samples + 1;
            unknowns = unknowns + unknown_bits({prdata, en, band, icp, nsel, vset, loop_en, lock});
        end
    end

    task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
        @(posedge refclk);
        #2;
        psel   = 1'b1;
        pwrite = 1'b1;
        paddr  = address;
        pwdata = data;
        @(posedge refclk);
        #2;
        penable = 1'b1;
        @(posedge refclk);
        #2;
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic reset_cycle(input integer after_cycles);
        #3.3;
        rst_n = 1'b0;
        @(posedge refclk);
        checking = 1'b1;
        repeat (10) @(posedge refclk);
        #7.1;
        rst_n = 1'b1;
        repeat (after_cycles) @(posedge refclk);
    endtask

    initial begin
        // DIVCLK and PHOK idle
        #13;
        reset_cycle(50);

        // DIVCLK and PHOK toggling, then a start-up from the register port
        toggling = 1'b1;
        repeat (20) @(posedge refclk);
        reset_cycle(20);
        apb_write(4'h0, 8'h05);
        repeat (600) @(posedge refclk);

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        if (unknowns != 0) $fatal(1, "unknown output bits after reset");
        $finish;
    end

endmodule
