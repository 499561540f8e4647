// Written by benches/model/model_bench.py from block simulations at tt
parameter real clk_to_wlen = 0.2066;
parameter real wlen_to_wordline = 0.3864;
parameter real wordline_pulse = 0.6457;
parameter real sae_to_so = 0.4117;
parameter real le_to_q = 0.2903;
