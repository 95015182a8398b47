from .run import FIGURES, compose, run_bench, run_benches

__all__ = ["FIGURES", "compose", "run_bench", "run_benches"]
