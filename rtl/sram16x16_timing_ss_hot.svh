// Written by benches/model/model_bench.py from block simulations at ss_hot
parameter real clk_to_wlen = 0.194;
parameter real wlen_to_wordline = 0.430;
parameter real wordline_pulse = 1.063;
parameter real sae_to_so = 0.712;
parameter real le_to_q = 0.506;
