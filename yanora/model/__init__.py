from .curves import CurveError, DescribingCurve, LinearCurve, TableCurve, load_describing, load_study, peak_to_rms
from .equations import (FORMS, Distorted, ModelError, Response, alpha, distorted, distorted_each, measure, responses,
                        t_bp, t_m, tau_q)
from .sweep import Sweep, sweep
