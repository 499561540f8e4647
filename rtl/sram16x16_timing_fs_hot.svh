// Written by benches/model/model_bench.py from block simulations at fs_hot
parameter real clk_to_wlen = 0.1479;
parameter real wlen_to_wordline = 0.4629;
parameter real wordline_pulse = 0.8623;
parameter real sae_to_so = 0.5204;
parameter real le_to_q = 0.3912;
