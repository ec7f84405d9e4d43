# Model stages shared by the tests
from fairload import model


def stage(**changes):
    values = dict(gain=4.0, expansion=1.0, a_expansion=0.1, b_saturation=1.2, smoothness=2.0,
                  phase_deg=-30.0, pm_deg=6.0, a_pm=0.15, pm_order=2.0,
                  i_idle=4e-3, i_drive=10e-3, b_current=0.8)
    values.update(changes)
    return model.Stage(**values)


def amplifier(**driver_changes):
    return model.Amplifier(driver=stage(**driver_changes), output=stage(gain=2.5, b_saturation=2.0, phase_deg=80.0),
                           vdd=1.8, i_bias=0.5e-3)
