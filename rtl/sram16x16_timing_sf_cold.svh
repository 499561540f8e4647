// Written by benches/model/model_bench.py from block simulations at sf_cold
parameter real clk_to_wlen = 0.163;
parameter real wlen_to_wordline = 0.353;
parameter real wordline_pulse = 0.856;
parameter real sae_to_so = 0.557;
parameter real le_to_q = 0.378;
