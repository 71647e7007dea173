import struct

import numpy as np

from liras.raw import Waveform

VDD = 1.2
STEP = 5e-12


def square(time, rises, width, level=VDD):
    signal = np.zeros_like(time)
    for rise in rises:
        signal[(time >= rise) & (time < rise + width)] = level
    return signal


def ideal_run(vhighs, k=0.0072, vlow=0.70, round_ns=2.0, supply_ma=1.0, drop_code=0, capture_edge=9,
              offsets=None):
    """An ideal converter, one slot of ten 50 ns clocks for each rail level, on a 5 ps grid.

    sample is high for the first clock, start from edge 2 to edge 8, and the
    code register takes the count on capture_edge. vrail stands at each level
    from its slot's sample edge, and vsense samples it with the slot's entry of
    offsets added. vsense falls by a factor (1 - k)
    0.3 ns after each launch that it wins. The logic's code is the won count
    plus drop_code, so that a bench can be given a counter that is off.
    """
    offsets = np.zeros(len(vhighs)) if offsets is None else offsets
    clock = 50e-9
    slot = 10 * clock
    time = np.arange(0, slot * len(vhighs) + 50e-9, STEP)
    vectors = {name: np.zeros_like(time) for name in
               ["sample", "start", "done", "won", "xcore.xfront.clk", "valid", "invalid"]}
    vectors["xcore.vsense"] = np.zeros_like(time)
    vectors["vrail"] = np.zeros_like(time)
    vectors["vlow_int"] = np.full_like(time, vlow)
    bits = np.zeros((8, len(time)))
    expected = []
    for index, (vhigh, offset) in enumerate(zip(vhighs, offsets, strict=True)):
        begin = 10e-9 + index * slot
        vectors["sample"] += square(time, [begin], clock)
        start = begin + 2 * clock
        stop = begin + 8 * clock
        level = vhigh + offset
        launch = start + 1e-9
        rounds = 0
        window = time >= begin
        vectors["vrail"][window] = vhigh
        vectors["xcore.vsense"][window] = level
        while True:
            vectors["xcore.xfront.clk"] += square(time, [launch], round_ns * 0.5e-9)
            if level <= vlow:
                done = launch + 0.5e-9
                break
            vectors["won"] += square(time, [launch + 0.5e-9], round_ns * 0.5e-9)
            level *= 1 - k
            vectors["xcore.vsense"][time >= launch + 0.3e-9] = level
            rounds += 1
            launch += round_ns * 1e-9
        if done >= stop:
            raise ValueError(f"the conversion at {vhigh} V does not end within the window")
        capture = begin + capture_edge * clock
        vectors["start"] += square(time, [start], stop - start)
        vectors["done"] += square(time, [done], stop - done)
        code = rounds + drop_code
        after = time >= capture
        for bit in range(8):
            bits[bit][after] = VDD * ((code >> bit) & 1)
        vectors["valid"][after] = VDD
        expected.append({"rounds": rounds, "done": done, "start": start, "code": code})
    for bit in range(8):
        vectors[f"code{bit}"] = bits[bit]
    vectors["time"] = time
    vectors["vdd"] = np.full_like(time, VDD)
    vectors["rail_src"] = np.full_like(time, 1.0)
    vectors["vlow_src"] = np.full_like(time, vlow)
    vectors["i(vdd)"] = np.full_like(time, -supply_ma * 1e-3)
    vectors["i(vrail)"] = np.zeros_like(time)
    vectors["i(vlow)"] = np.zeros_like(time)
    return Waveform(vectors), expected


def write_binary_raw(path, waveform, names):
    lines = [
        "Title: synthetic",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {len(waveform.time)}",
        "Variables:",
        "\t0\ttime\ttime",
    ]
    for index, name in enumerate(names, start=1):
        lines.append(f"\t{index}\tv({name})\tvoltage")
    lines.append("Binary:")
    table = np.column_stack([waveform.time] + [waveform[name] for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(table.astype("<f8").tobytes())


def raw_header_only(path):
    with open(path, "wb") as handle:
        handle.write(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n")
        handle.write(b"\t1\tv(a)\tvoltage\nBinary:\n" + struct.pack("<3d", 0, 1, 2))
