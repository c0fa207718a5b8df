from evade.spice.runner import (Session, SessionResult, render, run_pool, run_session,  # noqa: F401
                                spiceinit_text, parse_results, ngspice_binary, default_jobs)
