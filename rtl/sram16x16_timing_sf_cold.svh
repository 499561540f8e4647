// Written by benches/model/model_bench.py from block simulations at sf_cold
parameter real clk_to_wlen = 0.1483;
parameter real wlen_to_wordline = 0.4778;
parameter real wordline_pulse = 0.8208;
parameter real sae_to_so = 0.5403;
parameter real le_to_q = 0.3753;
