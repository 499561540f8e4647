// Written by benches/model/model_bench.py from block simulations at tt
parameter real clk_to_wlen = 0.131;
parameter real wlen_to_wordline = 0.283;
parameter real wordline_pulse = 0.707;
parameter real sae_to_so = 0.427;
parameter real le_to_q = 0.290;
