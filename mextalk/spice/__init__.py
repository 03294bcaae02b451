from mextalk.spice.session import Session, SimulationError, ngspice_version

__all__ = ["Session", "SimulationError", "ngspice_version"]
