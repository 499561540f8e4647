// Written by benches/model/model_bench.py from block simulations at ss_cold
parameter real clk_to_wlen = 0.1753;
parameter real wlen_to_wordline = 0.5838;
parameter real wordline_pulse = 1.0457;
parameter real sae_to_so = 0.6982;
parameter real le_to_q = 0.4857;
