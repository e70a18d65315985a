* TSPC divide-by-4 prescaler

.subckt tspc_div4 clk s0 s1 h0 h1 VDD VSS

* Johnson pair on the rising edge
* Ring and retiming pair take the raw stage outputs s0_n and s1_n, and the kit
* DFF, counter and wire loads hang on separate buffers, so the loop and the setup
* of the retiming pair stay fast enough for 3 GHz at ss.
Xring0 clk s1_n s0_i s0_n VDD VSS tspc_ff
Xring1 clk s0_i s1 s1_n VDD VSS tspc_ff
Xout0 s0 s0_n VDD VSS sg13g2_inv_1 $ kit DFF D input and a short wire

* retime on the falling edge
Xclk_inv clk_n clk VDD VSS sg13g2_inv_2 $ two flop clocks with full swing at 3 GHz and ss
Xhalf0 clk_n s0_n h0_n h0_x VDD VSS tspc_ff
Xhalf1 clk_n s1_n h1_n h1_x VDD VSS tspc_ff
Xout1 h0 h0_n VDD VSS sg13g2_inv_1 $ kit DFF D input and a short wire
Xout2 h1 h1_n VDD VSS sg13g2_inv_1 $ kit DFF D input and a short wire

.ends tspc_div4
