// Written by benches/model/model_bench.py from block simulations at tt
parameter real clk_to_wlen = 0.1183;
parameter real wlen_to_wordline = 0.3602;
parameter real wordline_pulse = 0.6701;
parameter real sae_to_so = 0.4111;
parameter real le_to_q = 0.2937;
