import numpy as np

from caylog import plots


def test_plots_fail_without_results(tmp_path, capsys):
    assert plots.main([str(tmp_path / "absent"), str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_duty_levels_refuse_a_missing_duty(tmp_path):
    folder = tmp_path / "rssi_m0" / "typ"
    folder.mkdir(parents=True)
    (folder / "rssi_m0_duty.txt").write_text("# level_mv duty_pct\n0.3 49.9\n3 nan\n")
    try:
        plots.duty_levels(tmp_path, "typ")
    except plots.WaveError as error:
        assert "no duty" in str(error)
    else:
        raise AssertionError("a level without a duty was plotted")
    (folder / "rssi_m0_duty.txt").write_text("# level_mv duty_pct\n0.3 49.9\n3 50.1\n")
    levels, duty = plots.duty_levels(tmp_path, "typ")
    assert np.allclose(levels, [0.3, 3]) and np.allclose(duty, [49.9, 50.1])
