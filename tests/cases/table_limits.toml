[[spec]]
name = "fcenter_a"
figure = "freq_a.fcenter_mhz"
about = "Centre frequency, range A"
unit = "MHz"
min = 3.2
max = 4.8

[[spec]]
name = "jitter_a"
figure = "jitter.jitter_a_pct"
about = "Period jitter, range A"
unit = "%"
max = 0.06
corners = ["tt"]

[[spec]]
name = "emi_reduction"
figure = "model.peak_reduction_db"
about = "Fundamental peak below the unmodulated tone"
unit = "dB"
min = 8

[[spec]]
name = "dnl"
figure = "dnl.dnl_max_lsb"
about = "Step DNL"
unit = "LSB"
max = 0.5
samples = 30
