# ----------------------------------------------------------------------------
# errors.py
# Error classes of the generator
# ----------------------------------------------------------------------------


class GeneratorError(Exception):
    """A failure that stops the build of one cell."""


class KitError(GeneratorError):
    pass


class SchematicError(GeneratorError):
    pass


class PlacementError(GeneratorError):
    pass


class RoutingError(GeneratorError):
    pass


class RecordError(GeneratorError):
    pass


class CharacterisationError(GeneratorError):
    pass
