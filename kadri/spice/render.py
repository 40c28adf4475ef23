from jinja2 import Environment, PackageLoader, StrictUndefined

_environment = Environment(loader=PackageLoader("kadri.spice", "templates"), undefined=StrictUndefined,
                           keep_trailing_newline=True)


def render(template, **values):
    return _environment.get_template(template).render(**values)
