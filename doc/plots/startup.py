from run_data import CORNERS, arguments, fail, figure, read_wrdata, save

SCRIPT = "startup"
WINDOW_MS = 3.0

args = arguments(SCRIPT)
curves = {}
for corner in CORNERS:
    time, vref = read_wrdata(SCRIPT, args.run, "startup", corner, "vref_start.txt", 1)
    time_ms = [seconds * 1e3 for seconds in time]
    if time_ms[-1] < WINDOW_MS:
        fail(SCRIPT, f"startup at {corner} ends at {time_ms[-1]:g} ms, before {WINDOW_MS:g} ms")
    kept = [index for index, value in enumerate(time_ms) if value <= WINDOW_MS]
    curves[corner] = ([time_ms[index] for index in kept], [vref[index] for index in kept])

fig, axes = figure()
for corner, (time_ms, vref) in curves.items():
    axes.plot(time_ms, vref, label=corner)
axes.set_xlabel("Time after the supply ramp starts (ms)")
axes.set_ylabel("vref (V)")
axes.set_xlim(0, WINDOW_MS)
save(fig, axes, args.out)
