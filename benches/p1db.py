import numpy as np

import rig
from rig import figure, measure

FIRST_DBM = -40.0
LAST_DBM = 0.0
STEP_DB = 2.0


def bench(work):
    pick = rig.sweep(work)
    drive = rig.large_signal(work, "p1db", pick.code, FIRST_DBM, STEP_DB, LAST_DBM)
    ip1db_dbm = measure.input_p1db_dbm(drive.p_avail_dbm, drive.p_out_dbm)
    gain_db = float(np.mean((drive.p_out_dbm - drive.p_avail_dbm)[:3]))

    # SWEEP FOR THE DATASHEET
    gain_step_db = drive.p_out_dbm - drive.p_avail_dbm
    table = np.column_stack([drive.p_avail_dbm, drive.p_out_dbm, gain_step_db, drive.supply_ma,
                             drive.power_mw, drive.out_cm_v])
    np.savetxt(work.folder / "drive_sweep.csv", table, fmt="%.5g", delimiter=",",
               header="p_avail_dbm,p_out_dbm,gain_db,supply_ma,power_mw,out_cm_v", comments="")

    figure("code", pick.code)
    figure("gain_db", gain_db)
    figure("ip1db_dbm", ip1db_dbm)


if __name__ == "__main__":
    rig.run(bench)
