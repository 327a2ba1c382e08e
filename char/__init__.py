# Cell characteriser


class CharError(RuntimeError):
    pass
