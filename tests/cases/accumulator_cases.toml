# -----------------------------------------------------------------------------
# accumulator_cases.toml    Frequency and gain words for the accumulator tests
# -----------------------------------------------------------------------------

# freq_word is P x 65536, gain_word is K x 16 and bow_word is B x 32.

[[case]]
name       = "p14_3"
freq_word  = 937165
gain_word  = 200000
run_clocks = 200

[[case]]
name       = "p13_7"
freq_word  = 897843
gain_word  = 190000
run_clocks = 200

[[case]]
name       = "p14_plus_lsb4096"
freq_word  = 917520
gain_word  = 210000
run_clocks = 4200

[[case]]
name       = "p14_exact"
freq_word  = 917504
gain_word  = 220000
run_clocks = 200

[[case]]
name       = "p13_7_high_gain"
freq_word  = 897843
gain_word  = 262143
run_clocks = 200

[[case]]
name       = "p14_3_bow_down"
freq_word  = 937165
gain_word  = 200000
bow_word   = -640
run_clocks = 200

[[case]]
name       = "p13_7_bow_up"
freq_word  = 897843
gain_word  = 150000
bow_word   = 1200
run_clocks = 200

[[case]]
name       = "p14_plus_1_64_bow_down"
freq_word  = 918528
gain_word  = 180000
bow_word   = -300
run_clocks = 300
