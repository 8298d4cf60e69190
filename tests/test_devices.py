"""The kit's limits are enforced with a message that says why."""
import pytest

from pumpclk import devices


@pytest.mark.parametrize("fn,args,msg", [
    (devices.nfet, (0.3, 0.5), "below the kit minimum"),
    (devices.pfet, (2, 0.1), "outside the kit range"),
    (devices.nfet, (1, 0.5, 3), "finger width"),
    (devices.nfet, (1, 0.5, 0), "nf must be"),
    (devices.mim, (40, 10), "outside the kit range"),
    (devices.mim, (1, 10), "outside the kit range"),
    (devices.res, (0.2,), "below the kit minimum"),
    (devices.res, (10, 0.5), "not one of the kit widths"),
])
def test_refused(fn, args, msg):
    with pytest.raises(devices.DeviceSizeError, match=msg):
        fn(*args)


def test_mim_capacitance_model():
    # 2 fF/um2 on (w + 0.15)(l + 0.15), the kit's model
    assert abs(devices.mim_cap(28, 28) - 2e-15 * 28.15 ** 2) < 1e-18
    assert abs(devices.mim_cap(devices.mim_square_for(1e-12), devices.mim_square_for(1e-12)) - 1e-12) < 1e-18
