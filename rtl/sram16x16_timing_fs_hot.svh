// Written by benches/model/model_bench.py from block simulations at fs_hot
parameter real clk_to_wlen = 0.2604;
parameter real wlen_to_wordline = 0.4915;
parameter real wordline_pulse = 0.8146;
parameter real sae_to_so = 0.5263;
parameter real le_to_q = 0.3944;
