import rig
from rig import figure

DRIVE_DBM = -25.0


def bench(work):
    pick = rig.sweep(work)
    drive = rig.large_signal(work, "drive", pick.code, DRIVE_DBM)
    shift_v = drive.out_cm_v[0] - drive.quiescent_out_cm_v

    figure("code", pick.code)
    figure("gain_db", drive.p_out_dbm[0] - drive.p_avail_dbm[0])
    figure("power_mw", drive.power_mw[0])
    figure("quiescent_power_mw", drive.quiescent_power_mw)
    figure("supply_ma", drive.supply_ma[0])
    figure("out_cm_v", drive.out_cm_v[0])
    figure("quiescent_out_cm_v", drive.quiescent_out_cm_v)
    figure("out_cm_change_mv", 1e3 * shift_v)
    figure("out_cm_shift_mv", 1e3 * abs(shift_v))


if __name__ == "__main__":
    rig.run(bench)
