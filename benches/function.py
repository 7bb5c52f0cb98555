import rig
from rig import figure

DRIVE_DBM = -40.0


def bench(work):
    pick = rig.sweep(work)
    drive = rig.large_signal(work, "function", pick.code, DRIVE_DBM)

    figure("code", pick.code)
    figure("gain_db", drive.p_out_dbm[0] - drive.p_avail_dbm[0])


if __name__ == "__main__":
    rig.run(bench)
