// Written by benches/model/model_bench.py from block simulations at ss_cold
parameter real clk_to_wlen = 0.3228;
parameter real wlen_to_wordline = 0.6145;
parameter real wordline_pulse = 1.0037;
parameter real sae_to_so = 0.7000;
parameter real le_to_q = 0.4874;
