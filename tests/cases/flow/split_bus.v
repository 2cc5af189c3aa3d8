module sequencer (clk,
    q);
 input clk;
 output [1:0] q;

 wire _000_;
 wire \tick[0] ;
 wire \tick[1] ;
 wire \code[2] ;

 sky130_fd_sc_hd__dfxtp_1 \tick[0]$_DFF_P_  (.CLK(clk),
    .D(_000_),
    .Q(\tick[0] ));
 sky130_fd_sc_hd__inv_1 _001_ (.A(\tick[0] ),
    .Y(_000_));
 sky130_fd_sc_hd__buf_2 _002_ (.A(\tick[1] ),
    .X(q[1]));
 sky130_fd_sc_hd__buf_2 _003_ (.A(\code[2] ),
    .X(q[0]));
endmodule
