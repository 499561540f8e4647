// Written by benches/model/model_bench.py from block simulations at fs_hot
parameter real clk_to_wlen = 0.166;
parameter real wlen_to_wordline = 0.355;
parameter real wordline_pulse = 0.898;
parameter real sae_to_so = 0.528;
parameter real le_to_q = 0.395;
