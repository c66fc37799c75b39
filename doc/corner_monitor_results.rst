.. written by doc/results_table.py from the signoff run of .ci/run at commit 42fc0a6

=====================  ===============  ===========  ========  =========================================  ======
row                    limit            source       worst     where                                      points
=====================  ===============  ===========  ========  =========================================  ======
n_index_tt             -0.3 to 0.3      transistors  0.1146    tt iref_scale=0.97 temp=125 vdd=1.62       12
p_index_tt             -0.3 to 0.3      transistors  -0.0491   tt iref_scale=1.03 temp=125 vdd=1.98       12
n_index_ss             at most -0.7     transistors  -0.8779   ss_high iref_scale=0.97 temp=125 vdd=1.62  12
p_index_ss             at most -0.7     transistors  -0.915    ss_high iref_scale=0.97 temp=-40 vdd=1.62  12
n_index_ff             at least 0.7     transistors  0.8796    ff_low iref_scale=1.03 temp=125 vdd=1.98   12
p_index_ff             at least 0.7     transistors  1.105     ff_low iref_scale=1.03 temp=125 vdd=1.98   12
n_index_sf             at least 0.7     transistors  1.686     sf_low iref_scale=1.03 temp=125 vdd=1.98   12
p_index_sf             at most -0.7     transistors  -0.9253   sf_low iref_scale=0.97 temp=125 vdd=1.62   12
n_index_fs             at most -0.7     transistors  -1.687    fs_high iref_scale=0.97 temp=125 vdd=1.62  12
p_index_fs             at least 0.7     transistors  0.9079    fs_high iref_scale=1.03 temp=125 vdd=1.98  12
index_temp_error       at most 0.2      transistors  0.09466   tt iref_scale=0.97 temp=-40 vdd=1.62       60
n_index_mismatch       at most 0.15     transistors  0.1111    tt, 3sigma of 30 samples                   2
p_index_mismatch       at most 0.15     transistors  0.08365   tt, 3sigma of 30 samples                   2
follower_phase_margin  at least 55 deg  transistors  59.56     ff_low temp=125 vdd=1.62                   30
settling               at most 20 us    transistors  13.02     ss_high temp=125                           15
current_enabled        at most 60 uA    transistors  56.61     tt                                         1
current_disabled       at most 0.5 uA   transistors  0.002705  tt                                         1
=====================  ===============  ===========  ========  =========================================  ======
