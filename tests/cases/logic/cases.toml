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
# software moves the running entry's code in standby by this much, and the DAC follows it
rewrite_offset = 2
standby_cycles = 100
lock_cycles = 450

[registers]
lockcfg = [0x0000_0210, 0x0000_0f80, 0x0000_0420]
table = [0x001f_3f71, 0x0000_0000, 0x0015_2a53, 0x000a_1522, 0x0001_0101, 0x001e_3e60, 0x0011_1113]

# kvco counts over 256 cycles and the SAR's rise in half LSBs, as first, last, step
[pump_rule]
counts = [20, 400, 13]
gain = [10, 110, 5]

# slopes, curvatures and corrected codes of the arithmetic unit alone: random bands, codes and readings at each
# ratio's constants, then constants drawn near the ports' limits
[drift_rule]
seed = 11
points_per_ratio = 10
limit_points = 16

# a divided clock of 700 MHz, each edge moved at random, counted against the reference
[fast_clock]
frequency_hz = 700e6
jitter_ps = 200
cycles = 1500
seed = 7

# the plant moved between temperatures of the levels table while locked at N = 12, then a hop: the preset comes
# from the target's corrected code
[hop_after_temperature_move]
corner = "tt"
from = 25.0
to = 125.0
ratio = 12
target = 8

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
# a hop whose target owes no walk presets within this many cycles of the write
request_cycles = 5

# software writes the running entry's code while locked, as a saved table restored (design review case 30)
[table_write_to_running_entry]
corner = "tt"
temp = 25.0
ratio = 12
code = 20
cycles = 400

# software reads an entry, an update of the temperature lands, software writes the word back, then another move
[read_modify_write]
corner = "tt"
from = 25.0
to = 125.0
back = -40.0
ratio = 12
entry = 8
# a walk of every entry takes under 120 cycles
walk_cycles = 150

# N = 11 in band 3 locks at code 61; the hop to N = 12 is written at each offset from the start of a VCTRL slot's
# capture until it is registered in the capture's last cycle
[hop_as_capture_ends]
corner = "tt"
ratio = 11
band = 3
target = 12
offsets = [20, 19, 21, 18, 22, 17, 23]
lock_cycles = 450

[hop_chain]
corner = "tt"
temp = 25.0
first = 12
seed = 5
hops = 1000
# a standby entry and a wake at a ratio written in standby every this many steps, a temperature move every this many
every_standby = 25
every_move = 100
# the share of hops written while the last preset still runs
queued = 0.8
standby_cycles = 8
temps = [-40.0, 125.0]

[cold_wake]
hot = 125.0
cold = -40.0
steps = 4
idle = 6
wake = 12
calibration_cycles = 16000
walk_cycles = 150
standby_cycles = 100
lock_cycles = 450

# a sensor whose reading moves by one code between reads: calibration fails after eight reads
[sensor_never_settles]
corner = "tt"
reads = 8
cycles = 1500

# software writes an entry's code in standby and wakes at it; a move then corrects it from the reading it was
# written at, which is also the others' reference
[table_write_in_standby]
corner = "tt"
from = 25.0
to = 125.0
ratio = 12
entry = 9
offset = 3
walk_cycles = 150

# software writes an entry while the unit computes its corrected code after a move
[table_write_during_walk]
corner = "tt"
from = 25.0
to = 125.0
back = -40.0
ratio = 12
entry = 10
offset = -2
walk_cycles = 150

# the sensor rises from ground each time dac_en rises; calibration from reset, then a standby and a wake, which
# keep dac_en high, and a disable and an enable, which drop it, with the reads after each covered
[sensor_settling]
corner = "tt"
temp = 25.0
ratio = 12
calibration_cycles = 16000
locked_cycles = 600
standby_cycles = 100
wake_cycles = 600
enable_cycles = 1500

# a wake requested while standby entry still walks the entries after a move of the reading, at the entry walked
# last, once the running entry's walk has landed
[wake_owing_walk]
corner = "tt"
from = 25.0
to = 125.0
ratio = 12
target = 11
standby_cycles = 8
lock_cycles = 450
