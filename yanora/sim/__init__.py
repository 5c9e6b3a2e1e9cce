from .ngspice import SimError, corner_lines, finite, parse, run
