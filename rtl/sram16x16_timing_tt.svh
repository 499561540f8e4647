// Written by benches/model/model_bench.py from block simulations at tt
parameter real clk_to_wlen = 0.131;
parameter real wlen_to_wordline = 0.279;
parameter real wordline_pulse = 0.690;
parameter real sae_to_so = 0.422;
parameter real le_to_q = 0.297;
