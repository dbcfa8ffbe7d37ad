class DilvexError(Exception):
    pass


class TrimError(DilvexError):
    pass


class WaveformError(DilvexError):
    pass
