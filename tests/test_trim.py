from keenspike.trim import STEP_CAPS, stopped_on_timestep


def test_timestep_stop_is_told_from_other_failures():
    assert stopped_on_timestep('doAnalyses: TRAN:  Timestep too small; time = 6.27e-06, timestep = 6.25e-22: '
                               'trouble with node "xarray.mirror_amp"\ntran simulation(s) aborted\n')
    assert not stopped_on_timestep("Error: no such vector v(done)\n")
    assert not stopped_on_timestep("")


def test_step_caps_differ():
    assert len(set(STEP_CAPS)) == len(STEP_CAPS)
    assert all(0 < cap < 1e-9 for cap in STEP_CAPS)
