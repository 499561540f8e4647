// Written by benches/model/model_bench.py from block simulations at sf_cold
parameter real clk_to_wlen = 0.163;
parameter real wlen_to_wordline = 0.348;
parameter real wordline_pulse = 0.827;
parameter real sae_to_so = 0.548;
parameter real le_to_q = 0.377;
