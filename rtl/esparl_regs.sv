// APB-style register block on REFCLK
module esparl_regs #(
    parameter int WIDTH = 11
) (
    input  logic             clk,
    input  logic             rst_n,

    input  logic             psel,
    input  logic             penable,
    input  logic             pwrite,
    input  logic [3:0]       paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0]       pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [7:0]       prdata,

    output logic             enable,
    output logic [1:0]       nsel,
    output logic             manual,
    output logic [3:0]       band_manual,
    output logic [4:0]       icp_manual,
    output logic             restart,

    input  logic             lock,
    input  logic             loss_event,
    input  logic             cal_fail,
    input  logic             search_fail,
    input  logic [2:0]       state,
    input  logic [3:0]       band,
    input  logic [4:0]       icp,
    input  logic [WIDTH-1:0] window_count,
    input  logic [WIDTH-1:0] mid_count,
    input  logic [WIDTH-1:0] side_count
);

    localparam logic [3:0] ADDR_CTRL      = 4'h0;
    localparam logic [3:0] ADDR_STATUS    = 4'h1;
    localparam logic [3:0] ADDR_BAND      = 4'h2;
    localparam logic [3:0] ADDR_ICP       = 4'h3;
    localparam logic [3:0] ADDR_COUNT     = 4'h4;
    localparam logic [3:0] ADDR_MID_LOW   = 4'h5;
    localparam logic [3:0] ADDR_MID_HIGH  = 4'h6;
    localparam logic [3:0] ADDR_SIDE_LOW  = 4'h7;
    localparam logic [3:0] ADDR_SIDE_HIGH = 4'h8;

    logic       write;
    logic       read_setup;
    logic       loss_sticky;
    logic [7:0] read_value;
    logic [7:0] count_read;
    logic [7:0] mid_high;
    logic [7:0] side_high;

    assign count_read = window_count > WIDTH'(255) ? 8'hff : 8'(window_count);
    assign mid_high   = 8'(mid_count >> 8);
    assign side_high  = 8'(side_count >> 8);

    assign write      = psel && penable && pwrite;
    assign read_setup = psel && !penable && !pwrite;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b0;
            nsel        <= 2'd0;
            manual      <= 1'b0;
            band_manual <= 4'd8;
            icp_manual  <= 5'd15;
            restart     <= 1'b0;
            loss_sticky <= 1'b0;
        end else begin
            restart <= 1'b0;

            if (write) begin
                case (paddr)
                    ADDR_CTRL: begin
                        enable  <= pwdata[0];
                        nsel    <= pwdata[2:1];
                        manual  <= pwdata[3];
                        restart <= 1'b1;
                    end
                    ADDR_BAND: begin
                        band_manual <= pwdata[3:0];
                        restart     <= 1'b1;
                    end
                    ADDR_ICP: begin
                        icp_manual <= pwdata[4:0];
                        restart    <= 1'b1;
                    end
                    default: ;
                endcase
            end

            // sticky loss, write 1 to clear
            if (loss_event) begin
                loss_sticky <= 1'b1;
            end else if (write && paddr == ADDR_STATUS && pwdata[1]) begin
                loss_sticky <= 1'b0;
            end
        end
    end

    // read mux
    always_comb begin
        case (paddr)
            ADDR_CTRL:      read_value = {4'b0, manual, nsel, enable};
            ADDR_STATUS:    read_value = {1'b0, state, search_fail, cal_fail, loss_sticky, lock};
            ADDR_BAND:      read_value = {4'b0, band};
            ADDR_ICP:       read_value = {3'b0, icp};
            ADDR_COUNT:     read_value = count_read;
            ADDR_MID_LOW:   read_value = 8'(mid_count);
            ADDR_MID_HIGH:  read_value = mid_high;
            ADDR_SIDE_LOW:  read_value = 8'(side_count);
            ADDR_SIDE_HIGH: read_value = side_high;
            default:        read_value = 8'h00;
        endcase
    end

    // read data is captured in the setup phase and held through the access phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prdata <= 8'h00;
        end else if (read_setup) begin
            prdata <= read_value;
        end
    end

endmodule
