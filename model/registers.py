class RegisterError(KeyError):
    """A register or field name that the logic's description does not hold."""


class Registers:
    """Offsets and fields of the register block, from rtl/registers.toml."""

    def __init__(self, table):
        self.registers = {}
        for register in table["register"]:
            fields = {}
            for field in register.get("field", []):
                msb, lsb = field["bits"]
                fields[field["name"]] = (lsb, msb - lsb + 1, field["access"], field.get("reset", 0))
            self.registers[register["name"]] = (register["offset"], fields)

    def _register(self, name):
        try:
            return self.registers[name]
        except KeyError:
            raise RegisterError(f"no register {name}") from None

    def offset(self, name):
        return self._register(name)[0]

    def pack(self, name, values):
        """Word for a write: named fields as given, other writable fields at their reset value."""
        _, fields = self._register(name)
        unknown = set(values) - set(fields)
        if unknown:
            raise RegisterError(f"{name} has no field {', '.join(sorted(unknown))}")
        word = 0
        for field, (lsb, width, access, reset) in fields.items():
            value = values.get(field, reset if access == "rw" else 0)
            if not 0 <= value < 1 << width:
                raise ValueError(f"{name}.{field} = {value} does not fit {width} bits")
            word |= value << lsb
        return word

    def unpack(self, name, word):
        _, fields = self._register(name)
        return {field: (word >> lsb) & ((1 << width) - 1)
                for field, (lsb, width, _, _) in fields.items()}
