import numpy as np

from measure.errors import MeasureError


def paired(axis, values, what, min_points=2):
    """An axis and its values as two finite arrays of one dimension and equal length."""
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values)
    if axis.ndim != 1 or axis.shape != values.shape or len(axis) < min_points:
        raise MeasureError(f"{what} differ in shape or are too short")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what} hold NaN or inf")
    return axis, values
