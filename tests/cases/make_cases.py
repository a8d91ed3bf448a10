# generates static_step.txt and sndr_sine.txt in this folder; run it with python3 from anywhere
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
LSB = 0.005


def static_step():
    # ideal transitions with T20 moved up by half an LSB, written in falling order
    k = np.arange(1, 64)
    transitions = 0.64 + LSB * k
    transitions[19] += LSB / 2
    lines = ["# k  T_k (V)", "# ideal 6-bit transfer, T20 moved up by 2.5 mV"]
    lines += [f"{index:2d}  {voltage:.6f}" for index, voltage in zip(k[::-1], transitions[::-1])]
    (HERE / "static_step.txt").write_text("\n".join(lines) + "\n")


def sndr_sine():
    # mid-rise quantiser, 32 LSB is mid-scale (0.80 V)
    n, cycles = 128, 15
    amplitude = 32 * 10 ** (-0.5 / 20)
    codes = np.floor(32 + amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n)).astype(int)
    lines = ["# ideal 6-bit codes, -0.5 dBFS sine, 15 cycles in 128 samples"]
    lines += [str(code) for code in codes]
    (HERE / "sndr_sine.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    static_step()
    sndr_sine()
