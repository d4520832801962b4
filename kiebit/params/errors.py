class ParamError(ValueError):
    """A parameter set that breaks a kit bound or cannot be drawn."""

    def __init__(self, cell, field, message):
        self.cell = cell
        self.field = field
        super().__init__(f"{cell}: {field}: {message}")
