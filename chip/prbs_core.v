// prbs_core: the chip's digital core (kit sg13g2_stdcell after synthesis, VDD 1.2 V domain).
// PRBS7 (x^7 + x^6 + 1) generator, a 4:1 serializer of the PRBS word, one data bit per driver lane,
// and a receive checker: lvds_rx's output (rx) and the level-shifted loop-back (lb, lshift -> ls_dn)
// are registered and compared with the sent bits delayed by the same number of flops; any
// difference sets the sticky err flag (reset with rst_n low).
module prbs_core (
    input  wire clk,
    input  wire rst_n,
    input  wire rx,      // lvds_rx OUT (VDD domain)
    input  wire lb,      // ls_dn X: lshift OUTB level-shifted back down
    output wire d_tx,    // serial bit -> lvds_tx (through ls_up)
    output wire d_c,     // -> lvds_c (through lshift)
    output wire d_vm,    // -> vm_driver (through ls_up)
    output wire d_hy,    // -> hybrid_tx (through ls_up)
    output wire d_is,    // -> hyb_isrc (through ls_up)
    output reg  err
);
    reg [6:0] lfsr;
    reg [3:0] word;
    reg [1:0] cnt;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lfsr <= 7'h7f;
            word <= 4'h0;
            cnt  <= 2'd0;
        end else begin
            lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};
            cnt  <= cnt + 2'd1;
            word <= (cnt == 2'd3) ? lfsr[3:0] : {word[2:0], 1'b0};
        end
    assign d_tx = word[3];
    assign d_c  = lfsr[0];
    assign d_vm = lfsr[2];
    assign d_hy = lfsr[4];
    assign d_is = lfsr[5];

    // checker: two flops on the received bits, the same delay on the sent ones
    reg [1:0] rx_q, lb_q, tx_d, c_d;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rx_q <= 2'b0; lb_q <= 2'b0; tx_d <= 2'b0; c_d <= 2'b0; err <= 1'b0;
        end else begin
            rx_q <= {rx_q[0], rx};
            lb_q <= {lb_q[0], lb};
            tx_d <= {tx_d[0], d_tx};
            c_d  <= {c_d[0], ~d_c};
            if ((rx_q[1] != tx_d[1]) || (lb_q[1] != c_d[1]))
                err <= 1'b1;
        end
endmodule
