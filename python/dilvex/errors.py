class DilvexError(Exception):
    pass


class TrimError(DilvexError):
    pass


class WaveformError(DilvexError):
    pass


class NoiseSourceError(DilvexError):
    pass


class FlowReportError(DilvexError):
    pass


class ModelError(DilvexError):
    pass
