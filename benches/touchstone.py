import os
from pathlib import Path

import numpy as np

import rig
from rig import BenchError, figure, measure, trim

PICK_HZ = (300e6, 600e6)  # the window of the trim sweep
Z0_DIFFERENTIAL = 100.0


def write_s2p(path, freq_hz, sdd, comments):
    """Write Sdd as a two-port Touchstone file at 100 ohm and read it back."""
    import skrf

    path = Path(path)
    frequency = skrf.Frequency.from_f(np.asarray(freq_hz, dtype=float), unit="hz")
    network = skrf.Network(frequency=frequency, s=sdd, z0=Z0_DIFFERENTIAL, comments="\n".join(comments))
    network.write_touchstone(filename=path.stem, dir=path.parent, skrf_comment=False)

    written = path.with_suffix(".s2p")
    try:
        back = skrf.Network(written)
    except Exception as error:  # noqa: BLE001  (any reader failure voids the file)
        raise BenchError(f"{written.name}: scikit-rf cannot read it back ({error})") from None
    if back.nports != 2 or back.f.shape != frequency.f.shape or not np.allclose(back.f, frequency.f) \
            or not np.allclose(back.s, sdd, rtol=1e-9, atol=1e-12) or not np.allclose(back.z0, Z0_DIFFERENTIAL):
        raise BenchError(f"{written.name}: reads back different from what was written")
    return written


def bench(work):
    names = [f"wide{code}" for code in range(rig.CODES)]
    deck = rig.write_deck(work, "touchstone", f"differential S-parameters at {work.corner}",
                          ["ports.cir", "touchstone.cir"], {"code": 0})
    rig.simulate(work, deck, names, stale=["code*.s2p"])

    board = f"gate coil {os.environ['SIGNOFF_LG']}" if os.environ.get("SIGNOFF_LG") else "the nominal board"
    curves = {}
    for code, name in enumerate(names):
        freq_hz, s4 = rig.read_s4(work.folder / name)
        sdd, _ = measure.mixed_mode(s4)
        comments = [f"soatune on {board}, corner {work.corner}, trim code {code}",
                    "mixed-mode Sdd, 100 ohm differential at both ports, output DC blocks of 10 nF"]
        write_s2p(work.folder / f"code{code:02d}.s2p", freq_hz, sdd, comments)
        # Drop the four-port data (about 1 MB a code) once its file reads back.
        (work.folder / name).unlink()
        window = (freq_hz >= PICK_HZ[0]) & (freq_hz <= PICK_HZ[1])
        curves[code] = (freq_hz[window], sdd[window, 0, 0])

    pick = trim.pick(curves)
    figure("code", pick.code)
    figure("fmin_mhz", pick.freq_hz / 1e6)
    figure("files", len(curves))


if __name__ == "__main__":
    rig.run(bench)
