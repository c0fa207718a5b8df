"""The `evade` commands, one module per pipeline step: the top floor, importing any step."""
