// Written by benches/model/model_bench.py from block simulations at ff_hot
parameter real clk_to_wlen = 0.104;
parameter real wlen_to_wordline = 0.207;
parameter real wordline_pulse = 0.513;
parameter real sae_to_so = 0.307;
parameter real le_to_q = 0.228;
