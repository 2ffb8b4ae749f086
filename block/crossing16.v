// crossing16: the routed proof block of the nodomainleak library
// (architecture section 10).  Sixteen bits leave a switchable domain and
// are captured by kit flip-flops in the always-on domain; every row cell of
// the library stands on one or more of them:
//   din[3:0]   at LOWVDD level through ndl__lsbuflh_1   (level shift)
//   din[7:4]   at LOWVDD level through ndl__lsbuflhen_1 (level shift, clamp to 0)
//   din[11:8]  through the clamp-lows (X = A & !SLEEP): ndl__clamplo_1 on
//              bits 8 and 9, ndl__clamplo_2 on 10, ndl__clamplo_4 on 11
//   din[14:12] through the clamp-highs (X = A | SLEEP): ndl__clamphi_1 on
//              bits 12 and 13, ndl__clamphi_2 on 14
//   din[15]    through ndl__nand2slp_1 with din[14]: Y = !(din[15] & din[14])
//              awake, 0 asleep
// The always-on input `sleep` drives every SLEEP and, inverted, every EN,
// through an always-on kit buffer: the clamp-lows' SLEEP->X is one stage,
// so its hold paths need delay after the port, and the resizer inserts it
// only after a cell's pin, never at a port's (RSZ-3009 on 'sleep').
// LOWVDD is no port here: it is a supply, joined by the PDN script
// (block/pdn.tcl) to a met2 strap over the shifter column.
`default_nettype none
module crossing16 (
    input  wire        clk,
    input  wire        sleep,
    input  wire [15:0] din,
    output wire [15:0] dout
);
    wire        sleep_b;
    wire        en;
    wire [15:0] x;

    sky130_fd_sc_hd__buf_1 u_sleep (.A(sleep), .X(sleep_b));
    sky130_fd_sc_hd__inv_1 u_en (.A(sleep_b), .Y(en));

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : g_bit
            ndl__lsbuflh_1   u_ls   (.A(din[i]),      .X(x[i]));
            ndl__lsbuflhen_1 u_lsen (.A(din[i + 4]),  .EN(en),       .X(x[i + 4]));
        end
        for (i = 0; i < 2; i = i + 1) begin : g_lo
            ndl__clamplo_1   u_lo   (.A(din[i + 8]),  .SLEEP(sleep_b), .X(x[i + 8]));
            ndl__clamphi_1   u_hi   (.A(din[i + 12]), .SLEEP(sleep_b), .X(x[i + 12]));
        end
        for (i = 0; i < 16; i = i + 1) begin : g_ff
            sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(clk), .D(x[i]), .Q(dout[i]));
        end
    endgenerate
    ndl__clamplo_2 u_lo2 (.A(din[10]), .SLEEP(sleep_b), .X(x[10]));
    ndl__clamplo_4 u_lo4 (.A(din[11]), .SLEEP(sleep_b), .X(x[11]));
    ndl__clamphi_2 u_hi2 (.A(din[14]), .SLEEP(sleep_b), .X(x[14]));
    ndl__nand2slp_1 u_nand (.A(din[15]), .B(din[14]), .SLEEP(sleep_b), .Y(x[15]));
endmodule
`default_nettype wire
