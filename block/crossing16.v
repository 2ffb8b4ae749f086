// crossing16: the routed proof block of the nodomainleak library
// (architecture section 10).  Sixteen bits leave a switchable domain and
// are captured by kit flip-flops in the always-on domain; every row cell of
// the library stands on four of them:
//   din[3:0]   at LOWVDD level through ndl__lsbuflh_1   (level shift)
//   din[7:4]   at LOWVDD level through ndl__lsbuflhen_1 (level shift, clamp to 0)
//   din[11:8]  through ndl__clamplo_1 (X = A & !SLEEP)
//   din[15:12] through ndl__clamphi_1 (X = A | SLEEP)
// The always-on input `sleep` drives every SLEEP and, inverted, every EN.
// LOWVDD is no port here: it is a supply, joined by the PDN script
// (block/pdn.tcl) to a met2 strap over the shifter column.
`default_nettype none
module crossing16 (
    input  wire        clk,
    input  wire        sleep,
    input  wire [15:0] din,
    output wire [15:0] dout
);
    wire        en;
    wire [15:0] x;

    sky130_fd_sc_hd__inv_1 u_en (.A(sleep), .Y(en));

    genvar i;
    generate
        for (i = 0; i < 4; i = i + 1) begin : g_bit
            ndl__lsbuflh_1   u_ls   (.A(din[i]),      .X(x[i]));
            ndl__lsbuflhen_1 u_lsen (.A(din[i + 4]),  .EN(en),       .X(x[i + 4]));
            ndl__clamplo_1   u_lo   (.A(din[i + 8]),  .SLEEP(sleep), .X(x[i + 8]));
            ndl__clamphi_1   u_hi   (.A(din[i + 12]), .SLEEP(sleep), .X(x[i + 12]));
        end
        for (i = 0; i < 16; i = i + 1) begin : g_ff
            sky130_fd_sc_hd__dfxtp_1 u_ff (.CLK(clk), .D(x[i]), .Q(dout[i]));
        end
    endgenerate
endmodule
`default_nettype wire
