from evade.kit.kit import Kit, Conventions, CellInfo, read_conventions, DEFAULT_KIT  # noqa: F401
