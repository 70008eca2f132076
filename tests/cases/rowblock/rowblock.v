// rowblock: a tiny ORFS block on the ihp-sg13g2 platform that puts our core-row level shifters where a router
// meets them (issue 8 section 2/3, reports/rowblock.md): 4 x ls_up + 2 x ls_dn, every pin routed, between a
// handful of kit standard cells. 1.2 V flops -> ls_up A; ls_up X (3.3 V) -> ls_dn A (two of them) or an
// output port (the other two); ls_dn X -> flops. ls_up's VDDIO is the port vddio, connected to every ls_up and
// routed as a signal net by rowblock.tcl (as chip/footprint.tcl does with vddls).
module rowblock (
    input  clk,
    input  rst_n,
    input  [3:0] d,
    input  vddio,
    output [1:0] xo,
    output [1:0] q
);
    reg [3:0] r;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) r <= 4'b0;
        else        r <= d ^ {r[2:0], r[3]};

    wire [3:0] x;
    (* keep *) ls_up u_lsu0 (.A(r[0]), .X(x[0]));
    (* keep *) ls_up u_lsu1 (.A(r[1]), .X(x[1]));
    (* keep *) ls_up u_lsu2 (.A(r[2]), .X(x[2]));
    (* keep *) ls_up u_lsu3 (.A(r[3]), .X(x[3]));
    assign xo = x[3:2];

    wire [1:0] lb;
    (* keep *) ls_dn u_lsd0 (.A(x[0]), .X(lb[0]));
    (* keep *) ls_dn u_lsd1 (.A(x[1]), .X(lb[1]));

    reg [1:0] qr;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) qr <= 2'b0;
        else        qr <= lb;
    assign q = qr;
endmodule
