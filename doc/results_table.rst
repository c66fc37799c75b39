.. written by doc/results_table.py from the signoff run of .ci/run at commit 42fc0a6

=====================  =======================  =========================  ========================================================  ========  ================
row                    limit                    source                     tt                                                        ss_cold   ff_hot
=====================  =======================  =========================  ========================================================  ========  ================
nonlinearity           at most 0.75 C           transistors                0.1607                                                    0.1714    0.1372
nonlinearity_typical   at most 0.5 C (stretch)  transistors                0.1607
output_low             at least 0.25 V          transistors                0.3299                                                    0.3298    0.3295
output_high            at most 1.55 V           transistors                1.411                                                     1.412     1.41
output_span            at least 1 V             transistors                1.081                                                     1.082     1.08
output_low_mismatch    at least 0.25 V          transistors                0.3139, worst of 8 samples
output_high_mismatch   at most 1.55 V           transistors                1.447, worst of 8 samples
ina_nonlinearity       at most 0.1 %            transistors                0.0002564                                                 0.001868  0.001447
noise                  at most 0.1 C rms        transistors, estimate      0.06008                                                   0.05348   0.06629
supply_ripple          at most 0.25 C           transistors                0.04266                                                   0.07795   0.1339
pm_ina1                at least 55 deg          transistors                73.02                                                     74.75     68.15
pm_ina2                at least 55 deg          transistors                73.81                                                     74.71     74.12
pm_ina3_phase1         at least 55 deg          transistors                74.32                                                     74.52     73.01
pm_ina3_phase2         at least 55 deg          transistors                74.21                                                     74.43     72.88
pm_voff_buffer         at least 55 deg          transistors                75.06                                                     86.79     62.09
pm_filter1_phase1      at least 55 deg          transistors                73.76                                                     82.95     63.15
pm_filter1_phase2      at least 55 deg          transistors                75.12                                                     84.37     64.1
pm_filter2_phase1      at least 55 deg          transistors                66.21                                                     72.48     56.82
pm_filter2_phase2      at least 55 deg          transistors                67.62                                                     75.03     58
supply_current         at most 350 uA           transistors                290.3
reading_typical        at most 2 C              transistors and logic      0.01347 (temp=-40), 0.2066 (temp=27), 0.05569 (temp=125)
reading_corners        at most 5 C              transistors and logic      0.2066                                                    0.02621   0.1459
model_agreement        at most 0.2 C            model against transistors  0.04136                                                   0.04512   0.01499
logic_bench            at most 0                logic in Icarus            0
logic_reset            at most 0                logic in Icarus            0
logic_setup_slow       at least 0 ns            routed logic               3123
logic_hold_slow        at least 0 ns            routed logic               0.4684
logic_setup_fast       at least 0 ns            routed logic               3124
logic_hold_fast        at least 0 ns            routed logic               0.1132
logic_derate           at least 5 %             routed logic               5
logic_route            at most 0                routed logic               0
trimmed_error          at most 1.5 C (stretch)  transistors                1.127, worst of 8 samples
supply_ripple_low_vdd  at most 0.25 C           transistors                                                                                    0.195 (vdd=1.62)
load_ready_clear       2 to 3.1                 transistors and logic      2.924 (temp=-40)
load_ready_count       514 to 515.1             transistors and logic      514.9 (temp=-40)
load_step              12 to 20 mV              transistors and logic      16.01 (temp=-40)
load_settled           at most 0.3 mV           transistors and logic      0.0006 (temp=-40)
monitor_coupling       at most 0.05 C           transistors                0.002504                                                  0.006489  0.00626
core_nonlinearity      at most 0.4 C            extracted core alone       0.1175                                                    0.1193    0.116
=====================  =======================  =========================  ========================================================  ========  ================
