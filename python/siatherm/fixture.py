"""The afe level's test fixture, shared by the nominal transfer and the trim bench: the rails, the
static pins at RSEL 4 and TRIM 32 (VCCD levels), the afe instance and IBOUT's 1 V probe."""


def afe_fixture(vdd, vccd, vref=1.6):
    """SPICE lines; vdd and vccd are numbers or parameter expressions such as '{vdd}'."""
    pins = [("VRS0", "rsel0", 0), ("VRS1", "rsel1", 0), ("VRS2", "rsel2", 1)] + \
           [(f"VT{i}", f"trim{i}", int(i == 5)) for i in range(6)]
    lines = [f"VDDA vdda 0 {vdd}", f"VCCD vccd 0 {vccd}", f"VREF vrefadc 0 {vref}"]
    lines += [f"{name} {node} 0 {vccd if high else 0}" for name, node, high in pins]
    lines += ["XAFE vdda vccd 0 vrefadc rsel0 rsel1 rsel2 trim0 trim1 trim2 trim3 trim4 trim5",
              "+ vtemp vcm vref5 vref18 ibout afe",
              "VIBO ibout 0 1.0"]
    return "\n".join(lines) + "\n"
