// Written by benches/model/model_bench.py from block simulations at ff_hot
parameter real clk_to_wlen = 0.0930;
parameter real wlen_to_wordline = 0.2687;
parameter real wordline_pulse = 0.4947;
parameter real sae_to_so = 0.2954;
parameter real le_to_q = 0.2245;
