from kawcap.devices.query import Table, TableError, load

__all__ = ["Table", "TableError", "load"]
