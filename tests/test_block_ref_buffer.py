from esparl.blocks import ref_buffer


def test_outputs_drive_the_real_next_stages():
    lines = ref_buffer.circuit(0.3).lower().splitlines()
    fd = next(line.split() for line in lines if line.startswith("xfd "))
    pd = next(line.split() for line in lines if line.startswith("xpd "))
    # fd pins: REFI IB Q LOOP_EN ...; pd pins: I Q REFL LOOP_EN ...
    assert fd[1] == "refi" and fd[-1] == "fd"
    assert pd[3] == "refl" and pd[-1] == "pd"
    assert not any(line.startswith(("cl_refi", "cl_refl")) for line in lines)
