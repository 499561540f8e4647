// Written by benches/model/model_bench.py from block simulations at ss_cold
parameter real clk_to_wlen = 0.193;
parameter real wlen_to_wordline = 0.439;
parameter real wordline_pulse = 1.070;
parameter real sae_to_so = 0.716;
parameter real le_to_q = 0.490;
