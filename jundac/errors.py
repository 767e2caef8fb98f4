class MeasurementError(ValueError):
    pass
