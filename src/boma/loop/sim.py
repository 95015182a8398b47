import numpy as np

from .ntf import LoopError


def update(timing, coefficients, x_prev, bits, u, inject=None):
    """One period of the clock plan: stage outputs x[n] from x[n-1], bits[d-1] = v[n-d] and u[n]; inject adds a
    charge, in units of the stage's output, to the integration of the stages that it names."""
    a, b, c, g = coefficients.a, coefficients.b, coefficients.c, coefficients.g
    x = [None] * timing.order

    for stage in timing.sequence:
        k = stage - 1
        total = x_prev[k] - a[k] * bits[timing.bit_delay(stage) - 1]
        if stage == 1:
            total = total + b * u
        else:
            source = x[k - 1] if timing.forward_delay(stage) == 0 else x_prev[k - 1]
            total = total + c[k - 1] * source
        if stage in timing.resonators:
            source = x[k + 1] if timing.resonator_delay(stage) == 0 else x_prev[k + 1]
            total = total - g[stage] * source
        if inject:
            total = total + inject.get(stage, 0.0)
        x[k] = total
    return x


class Loop:
    """The numpy loop: the clock plan's update as matrices, x[n] = X x[n-1] + V bits + U u[n]."""

    def __init__(self, timing, coefficients):
        timing.check()
        self.timing = timing
        self.coefficients = coefficients
        self.order = timing.order
        self.depth = max(timing.bit_delay(stage) for stage in range(1, self.order + 1))

        def column(x_prev, bits, u):
            return np.array(update(timing, coefficients, x_prev, bits, u), dtype=float)

        zero_x, zero_bits = np.zeros(self.order), np.zeros(self.depth)
        self.X = np.column_stack([column(np.eye(self.order)[i], zero_bits, 0.0) for i in range(self.order)])
        self.V = np.column_stack([column(zero_x, np.eye(self.depth)[d], 0.0) for d in range(self.depth)])
        self.U = column(zero_x, zero_bits, 1.0)

    # LINEAR MODEL

    def closed_loop(self):
        """State matrix of the loop with the quantizer taken as v = k x_L; state [x, v[n-1] .. v[n-depth]]."""
        size = self.order + self.depth
        matrix = np.zeros((size, size))
        matrix[:self.order, :self.order] = self.X
        matrix[:self.order, self.order:] = self.V
        matrix[self.order, :] = self.coefficients.quantizer_gain * matrix[self.order - 1, :]
        for d in range(1, self.depth):
            matrix[self.order + d, self.order + d - 1] = 1.0
        return matrix

    def poles(self):
        values = np.linalg.eigvals(self.closed_loop())
        return values[np.abs(values) > 1e-9]

    def check_stable(self):
        radius = float(np.max(np.abs(self.poles()), initial=0.0))
        if radius >= 1:
            raise LoopError(f"the realised NTF has a pole at |z| = {radius:.4f} >= 1; the loop would not be stable")
        return radius

    def filter_response(self, z):
        """Transfer functions from v and from u to every stage output at the points z."""
        z = np.atleast_1d(np.asarray(z, dtype=complex))
        from_v = np.empty((self.order, z.size), dtype=complex)
        from_u = np.empty((self.order, z.size), dtype=complex)
        identity = np.eye(self.order)
        for i, point in enumerate(z):
            system = identity - self.X / point
            drive = sum(self.V[:, d] * point ** -(d + 1) for d in range(self.depth))
            from_v[:, i] = np.linalg.solve(system, drive)
            from_u[:, i] = np.linalg.solve(system, self.U)
        return from_v, from_u

    def ntf(self, z):
        from_v, _ = self.filter_response(z)
        return 1 / (1 - self.coefficients.quantizer_gain * from_v[-1])

    def stf(self, z):
        from_v, from_u = self.filter_response(z)
        gain = self.coefficients.quantizer_gain
        return gain * from_u[-1] / (1 - gain * from_v[-1])

    # TIME LOOP

    def run(self, u, bits=None, initial_bit=1.0):
        """Run the loop on u of shape (samples,) or (samples, records); with bits given, replay them instead of deciding.

        Returns (v, x) with x of shape (samples, order[, records]).
        """
        u = np.asarray(u, dtype=float)
        single = u.ndim == 1
        if single:
            u = u[:, None]
        if u.ndim != 2 or not np.all(np.isfinite(u)):
            raise LoopError("the loop input must be a finite array of one or two dimensions")
        samples, records = u.shape
        if bits is not None:
            bits = np.asarray(bits, dtype=float).reshape(samples, -1)
            if bits.shape[1] != records or not np.all(np.abs(bits) == 1):
                raise LoopError("replayed bits must be +-1, one per sample and record")

        x = np.zeros((self.order, records))
        history = np.full((self.depth, records), float(initial_bit))
        states = np.empty((samples, self.order, records))
        output = np.empty((samples, records))
        X, V, U = self.X, self.V, self.U[:, None]
        last = self.order - 1
        for n in range(samples):
            x = X @ x + V @ history + U * u[n]
            v = bits[n] if bits is not None else np.where(x[last] >= 0, 1.0, -1.0)
            history = np.vstack((v, history[:-1])) if self.depth > 1 else v[None, :]
            states[n] = x
            output[n] = v
        if single:
            return output[:, 0], states[:, :, 0]
        return output, states
