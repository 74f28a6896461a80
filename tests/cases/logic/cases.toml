# block parameters under tests/cases/, written by make model-parameters

[corners]
tt = "model/tt.json"
ss = "model/ss.json"
ff = "model/ff.json"

[calibration]
corners = ["tt", "ss", "ff"]
cycles = 16000

# every band curve scaled down, so that 3.0 GHz lies above the aim window of the fastest band
[unreachable]
corner = "tt"
scale = 0.70
invalid = [12]
cycles = 16000
fallback = 11

# bands 1 and 2 overlap by 15% of their span and 2.5 GHz lies midway between their centres, outside the aim
# window of both; the other targets lie well inside a band
[midway]
corner = "tt"
slope_hz_per_v = 10e9
centres_ghz = [3.6, 3.095, 1.905, 1.5, 1.2, 1.0, 0.9, 0.8]
overlap = 0.15
invalid = [10]
cycles = 16000
fallback = 9

# start-up, the loop-gain measurement, one preset and one search window, with slack
[dead_ring]
corner = "tt"
cycles = 160

[hops]
corner = "tt"
first = 12
lock_cycles = 450

[drift]
corner = "tt"
ratio = 12
shift_volts = 0.055
cycles = 4000
# cycles between steps of the shift, each 40 times the shift a cycle
every = 40

[loss_of_lock]
corner = "tt"
ratio = 12
offsets = [0.002, 0.01, 0.03, -0.002, -0.01, -0.03]
windows = 16

[edge_sweep]
corner = "tt"
ratio = 12
offsets_ps = [-100, -80, -60, -40, -20, -10, 0, 10, 20, 40, 60, 80, 100]
cycles = 96

# a dead pump and a preset far from the lock level: the loop can never lock
[watchdog]
corner = "tt"
ratio = 9
dac_offset = -14
watchdog_cycles = 500

[standby]
corner = "tt"
ratio = 12
written = 8
standby_cycles = 100
lock_cycles = 450

[registers]
lockcfg = [0x0000_0210, 0x0000_0f80, 0x0000_0420]
table = [0x001f_3f71, 0x0000_0000, 0x0015_2a53, 0x000a_1522, 0x0001_0101, 0x001e_3e60, 0x0011_1113]

# kvco counts over 256 cycles and the SAR's rise in half LSBs, as first, last, step
[pump_rule]
counts = [20, 400, 13]
gain = [10, 110, 5]

# a divided clock of 700 MHz, each edge moved at random, counted against the reference
[fast_clock]
frequency_hz = 700e6
jitter_ps = 200
cycles = 1500
seed = 7

# a temperature move of 20 mV while locked at N = 12, then a hop: the preset comes from the corrected code
[hop_after_drift]
corner = "tt"
ratio = 12
target = 8
shift_volts = 0.02
cycles = 1600
every = 40
error_lsb = 3

[hop_in_capture]
corner = "tt"
ratio = 12
target = 9
# the preset must start within this many cycles of the write
request_cycles = 4
lock_cycles = 450

# a hop written at every cycle offset from the start of a slot's capture, between two ratios in turn
[hop_in_every_slot_cycle]
corner = "tt"
ratios = [12, 11]
slot_cycles = 64
lock_cycles = 450
