"""The specification as data: its limits (gates), the papers' numbers parsed by code, the
evidence runs write, and the unmet list. Everything else imports from here; this imports
nothing of the pipeline."""
