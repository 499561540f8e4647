// Written by benches/model/model_bench.py from block simulations at ss_cold
parameter real clk_to_wlen = 0.193;
parameter real wlen_to_wordline = 0.444;
parameter real wordline_pulse = 1.102;
parameter real sae_to_so = 0.718;
parameter real le_to_q = 0.484;
